* rhigh mismatch pairs: 200 pairs, each resistor across 0.5 V with its own ammeter
.lib cornerRES.lib res_typ_mismatch

.param wdev={w_um*1u} ldev={l_um*1u}

.subckt rhigh_pair vr
Va vr a 0
Xa a 0 0 rhigh w={wdev} l={ldev}
Vb vr b 0
Xb b 0 0 rhigh w={wdev} l={ldev}
.ends

.subckt cell vr
Xr vr rhigh_pair
.ends

.subckt block vr
X0 vr cell
X1 vr cell
X2 vr cell
X3 vr cell
X4 vr cell
X5 vr cell
X6 vr cell
X7 vr cell
X8 vr cell
X9 vr cell
.ends

X0 vr block
X1 vr block
X2 vr block
X3 vr block
X4 vr block
X5 vr block
X6 vr block
X7 vr block
X8 vr block
X9 vr block
X10 vr block
X11 vr block
X12 vr block
X13 vr block
X14 vr block
X15 vr block
X16 vr block
X17 vr block
X18 vr block
X19 vr block

Vr vr 0 0.5

.control
set filetype=ascii
op
write pairs.raw
.endc
