* hv MOS mismatch pairs: 200 VT pairs and 200 current pairs of each type
.lib cornerMOShv.lib mos_tt_mismatch

.param wdev={w_um*1u} ldev={l_um*1u}
.param icrit={100n*w_um/l_um} ibias={500n*w_um/l_um}

* VT pairs: diode-connected at icrit, so VT = V(GS) at constant current with VDS = VGS
.subckt hvn_vt
Ia 0 a {icrit}
Xa a a 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Ib 0 b {icrit}
Xb b b 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
.ends

.subckt hvp_vt
Ia a 0 {icrit}
Xa a a 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Ib b 0 {icrit}
Xb b b 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
.ends

* current pairs: gates at the bias of a nominal device, drains at 1.65 V
.subckt hvn_id vd vg
Va vd a 0
Xa a vg 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Vb vd b 0
Xb b vg 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
.ends

.subckt hvp_id vd vg
Va a vd 0
Xa a vg 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Vb b vd 0
Xb b vg 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
.ends

.subckt cell vdn vgn vdp vgp
Xnvt hvn_vt
Xnid vdn vgn hvn_id
Xpvt hvp_vt
Xpid vdp vgp hvp_id
.ends

.subckt block vdn vgn vdp vgp
X0 vdn vgn vdp vgp cell
X1 vdn vgn vdp vgp cell
X2 vdn vgn vdp vgp cell
X3 vdn vgn vdp vgp cell
X4 vdn vgn vdp vgp cell
X5 vdn vgn vdp vgp cell
X6 vdn vgn vdp vgp cell
X7 vdn vgn vdp vgp cell
X8 vdn vgn vdp vgp cell
X9 vdn vgn vdp vgp cell
.ends

X0 vdn vgn vdp vgp block
X1 vdn vgn vdp vgp block
X2 vdn vgn vdp vgp block
X3 vdn vgn vdp vgp block
X4 vdn vgn vdp vgp block
X5 vdn vgn vdp vgp block
X6 vdn vgn vdp vgp block
X7 vdn vgn vdp vgp block
X8 vdn vgn vdp vgp block
X9 vdn vgn vdp vgp block
X10 vdn vgn vdp vgp block
X11 vdn vgn vdp vgp block
X12 vdn vgn vdp vgp block
X13 vdn vgn vdp vgp block
X14 vdn vgn vdp vgp block
X15 vdn vgn vdp vgp block
X16 vdn vgn vdp vgp block
X17 vdn vgn vdp vgp block
X18 vdn vgn vdp vgp block
X19 vdn vgn vdp vgp block

* nominal devices (mm_ok=0) that set the gate bias of the current pairs
Irn 0 vgn {ibias}
Xrn vgn vgn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1 mm_ok=0
Irp vgp 0 {ibias}
Xrp vgp vgp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1 mm_ok=0
Vdn vdn 0 1.65
Vdp vdp 0 -1.65

.control
set filetype=ascii
op
write pairs.raw
.endc
