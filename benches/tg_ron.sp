* tg_ron: on-resistance of the INP-OUTP switch of the input chopper, with PH1 asserted
.lib cornerMOShv.lib mos_tt
.include ../build/spice/chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u.spice

* Defaults for a run by hand. signoff appends each corner's vdd and each row's dcm after these.
.param vdd=3.3
.param dcm=0.5

* Supply and phases
Vdd vdd 0 {vdd}
Vph1 ph1 0 {vdd}
Vph1b ph1b 0 0
Vph2 ph2 0 0
Vph2b ph2b 0 {vdd}

* Inputs at the common mode, OUTP forced around INP
Vinp inp 0 {vdd/2+dcm}
Vinn inn 0 {vdd/2+dcm}
Vforce outp inp 0
Xchop inp inn outp outn ph1 ph1b ph2 ph2b vdd 0 chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u

.control
* The two points lie 20 mV apart, and their difference cancels the junction leakage into OUTP,
* which is tens of pA at 125 C and the same at both.
dc Vforce -10m 10m 20m
let conductance = (i(Vforce)[0] - i(Vforce)[1]) / 20e-3
if conductance > 0
  let ron_kohm = 1e-3 / conductance
  print ron_kohm
else
  echo "Error: tg_ron: the current through OUTP does not rise with the forced difference"
  quit 1
end
.endc
.end
