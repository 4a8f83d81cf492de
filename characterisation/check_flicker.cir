* Second simulation of the 1/f fit: common-source stages with noiseless 10 Mohm loads, W = L = 2 um at 10 nA * W/L
.lib cornerMOShv.lib mos_tt

.param wdev=2u ldev=2u ibias=10n

Irn 0 vgn {ibias}
Xrn vgn vgn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Cn vgn 0 1
Vinn gn vgn dc 0 ac 1
Rn vddn dn 10meg noisy=0
Vddn vddn 0 1.75
Xmn dn gn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1

Irp vgp 0 {ibias}
Xrp vgp vgp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Cp vgp 0 1
Vinp gp vgp dc 0 ac 1
Rp dp vssp 10meg noisy=0
Vssp vssp 0 -1.75
Xmp dp gp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1

.control
ac lin 1 10 10
let gain_n = mag(v(dn))
let gain_p = mag(v(dp))
noise v(dn) Vinn lin 1 10 10
noise v(dp) Vinp lin 1 10 10
let hvn_svg_10hz = (noise1.onoise_spectrum / ac1.gain_n)^2
let hvp_svg_10hz = (noise2.onoise_spectrum / ac1.gain_p)^2
print hvn_svg_10hz hvp_svg_10hz

.endc
.end
