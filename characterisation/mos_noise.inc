* hv MOS gate-referred noise at ID = 10 nA * W/L and |VDS| = 1.65 V, near the density of the stage-1 inputs
.lib cornerMOShv.lib mos_tt

.param wdev={w_um*1u} ldev={l_um*1u}
.param ibias={10n*w_um/l_um}

* A nominal diode sets each gate bias. The 1 F capacitor shorts its noise, so only the
* device under test reaches the output.
Irn 0 vgn {ibias}
Xrn vgn vgn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Cn vgn 0 1
Vinn gn vgn dc 0 ac 1
Vdn vddn dn 0
Vddn vddn 0 1.65
Xmn dn gn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Hn outn 0 Vdn 1

Irp vgp 0 {ibias}
Xrp vgp vgp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Cp vgp 0 1
Vinp gp vgp dc 0 ac 1
Vdp dp vssp 0
Vssp vssp 0 -1.65
Xmp dp gp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Hp outp 0 Vdp 1

.control
set filetype=ascii
noise v(outn) Vinn dec 5 1 1meg
setplot noise1
write hvn_noise.raw inoise_spectrum
noise v(outp) Vinp dec 5 1 1meg
setplot noise3
write hvp_noise.raw inoise_spectrum
.endc
