res_generic_po sheet resistance, 1 ua through 20 squares
.include header.spice
.param width=1
xr a 0 sky130_fd_pr__res_generic_po w={width} l={20*width}
itest 0 a dc 1u
.control
set num_threads=1
op
let sheet = v(a)/1u/20
print sheet
.endc
.end
