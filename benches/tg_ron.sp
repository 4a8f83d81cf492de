* tg_ron: on-resistance of the four switches of the input chopper, the largest as ron_kohm
.lib cornerMOShv.lib mos_tt
.include ../build/spice/chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u.spice

* Defaults for a run by hand. signoff appends each corner's vdd and each row's dcm after these.
.param vdd=3.3
.param dcm=0.5

* Supply
Vdd vdd 0 {vdd}

* Phases, PH1 asserted while cross is 0 and PH2 while it is 1
Vcross cross 0 0
Eph2 ph2 0 cross 0 {vdd}
Eph1 ph1 0 vdd ph2 1
Eph1b ph1b 0 ph2 0 1
Eph2b ph2b 0 ph1 0 1

* Inputs at the common mode, both outputs forced around it
Vcommon common 0 {vdd/2+dcm}
Vinp inp common 0
Vinn inn common 0
Vforce forced common 0
Voutp outp forced 0
Voutn outn forced 0
Xchop inp inn outp outn ph1 ph1b ph2 ph2b vdd 0 chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u

.control
* Both outputs sit 10 mV below and then 10 mV above the common mode, with PH1 asserted at the
* first two points and PH2 at the last two. The difference of each pair cancels the junction
* leakage into the output, which is tens of pA at 125 C and the same at both points.
dc Vforce -10m 10m 20m Vcross 0 1 1

* Conductance of each switch, read at its output
let inp_outp = (i(Voutp)[0] - i(Voutp)[1]) / 20e-3
let inn_outn = (i(Voutn)[0] - i(Voutn)[1]) / 20e-3
let inp_outn = (i(Voutn)[2] - i(Voutn)[3]) / 20e-3
let inn_outp = (i(Voutp)[2] - i(Voutp)[3]) / 20e-3

* Every switch is checked before any figure is printed, so that a failed run prints none.
foreach path inp_outp inn_outn inp_outn inn_outp
  if $path <= 0
    echo "Error: tg_ron: the current of the $path switch does not rise with the forced difference"
    quit 1
  end
end

* Resistance of each switch and the largest
let ron_kohm = 0
foreach path inp_outp inn_outn inp_outn inn_outp
  let resistance = 1e-3 / $path
  let ron_{$path}_kohm = resistance
  print ron_{$path}_kohm
  if resistance > ron_kohm
    let ron_kohm = resistance
  end
end
print ron_kohm
.endc
.end
