lf_values: loop filter R, C1 and C2 at this corner
* ===========================================================================
* lf_values.sp : loop filter element values from its admittance
* ===========================================================================
* At 1 kHz the admittance at vctrl is j w (C1 + C2). At 1 GHz C1 is a
* short against R, so Y = 1/R + j w C2.

Vdd vdd 0 {vdd}
Ven en  0 {vdd}
Vp  vpreset 0 0.8
Vc  vctrl 0 dc 0.8 ac 1
Xlf vctrl vpreset en vdd 0 sololock_lf

.control
set num_threads=1
ac lin 1 1e3 1e3
let ylow = -i(vc)
let ctotal = 1e12 * imag(ylow) / (2 * pi * 1e3)
set ctotal = "$&ctotal"
ac lin 1 1e9 1e9
let yhigh = -i(vc)
let r_ohm = 1 / real(yhigh)
let c2_pf = 1e12 * imag(yhigh) / (2 * pi * 1e9)
let c1_pf = $ctotal - c2_pf
echo "r_ohm = $&r_ohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc
.end
