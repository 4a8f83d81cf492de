* gm/ID of nominal hv MOS at the bias of the current pairs, W = L = 2 um, for the hand calculation of AID
.lib cornerMOShv.lib mos_tt

.param wdev=2u ldev=2u ibias=500n

* Each gate sits 1 mV below or above the diode's V(GS), and gm is the central difference.
Irn 0 vgn {ibias}
Xrn vgn vgn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Vln vgn gn_low 1m
Vhn gn_high vgn 1m
Vdl vdd dl 0
Vdh vdd dh 0
Vdm vdd dm 0
Vdd vdd 0 1.65
Xln dl gn_low 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Xhn dh gn_high 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Xmn dm vgn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1

Irp vgp 0 {ibias}
Xrp vgp vgp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Vlp gp_low vgp 1m
Vhp vgp gp_high 1m
Vpl pl vss 0
Vph ph vss 0
Vpm pm vss 0
Vss vss 0 -1.65
Xlp pl gp_low 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Xhp ph gp_high 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Xmp pm vgp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1

.control
op
let hvn_gm_id = (i(vdh) - i(vdl)) / 2m / i(vdm)
let hvp_gm_id = (i(vph) - i(vpl)) / 2m / i(vpm)
print hvn_gm_id hvp_gm_id
.endc
.end
