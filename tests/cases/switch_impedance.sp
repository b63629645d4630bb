on switch stack impedance at 2.45 ghz
.include header.spice
.include ../../cells/mazbal_switch.sp
vvddh vddh 0 {vddh}
vgate gate 0 {vddh}
vbias bias 0 0
xsw a 0 gate bias vddh 0 mazbal_switch w=40 nf=4
idrive 0 a dc 0 ac 1
.control
set num_threads=1
op
ac lin 1 2.45g 2.45g
let zre = real(v(a))
let zim = imag(v(a))
print zre zim
.endc
.end
