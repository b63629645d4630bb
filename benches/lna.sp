lna alone from the balun secondary
.include ../cells/mazbal_lna.sp
.include ../cells/mazbal_detector.sp
.include mixer_load.sp
.param rsrc=68 xsrc=17
.csparam rsrc={rsrc} xsrc={xsrc}
vdd vdd 0 {vdd}
iref 0 iref 100u

* source 68+j17 ohm; ngspice makes a resistor given temp=t noisy at t + 27 c, so -10.15 holds it at 290 k
vs src 0 dc 0 ac 1
rsrc src s1 {rsrc} temp=-10.15
lsrc s1 in {xsrc/(6.283185307*2.45e9)}
xlna in out iref vdd 0 mazbal_lna
vaux vaux 0 {vdd}
xmix out vaux 0 mixer_load
cwire out 0 10f
xdet out vdet vdetref iref vaux 0 mazbal_detector

.control
set num_threads=1
set sqrnoise
save all
op
let lna_ma = -i(vdd)*1000
print lna_ma

noise v(out) vs lin 1 2.45g 2.45g 1
setplot noise1
let nf_db = 10*log10(onoise_spectrum/onoise_rsrc)
let source_k = onoise_rsrc*inoise_spectrum/onoise_spectrum/(4*1.380649e-23*rsrc)
print nf_db source_k
setplot op1

ac lin 1 2.45g 2.45g
let zs = rsrc + j(xsrc)
let zin = v(in)/(-i(vs))
let gamma = (zin - conj(zs))/(zin + zs)
let s11_db = db(gamma)
let gain_db = db(2*v(out))
print real(zin) imag(zin) s11_db gain_db
ac lin 101 1.45g 3.45g
let gain = db(2*v(out))
meas ac peak_ghz max_at gain
let peak_ghz = peak_ghz/1e9
print peak_ghz
.endc
.end
