* cap_cmim mismatch pairs: 200 pairs, each capacitor driven at 1 MHz through its own ammeter
.lib cornerCAP.lib cap_typ_mismatch

.param wdev={w_um*1u} ldev={l_um*1u}

.subckt cmim_pair vc
Va vc a 0
Xa a 0 cap_cmim w={wdev} l={ldev}
Vb vc b 0
Xb b 0 cap_cmim w={wdev} l={ldev}
.ends

.subckt cell vc
Xc vc cmim_pair
.ends

.subckt block vc
X0 vc cell
X1 vc cell
X2 vc cell
X3 vc cell
X4 vc cell
X5 vc cell
X6 vc cell
X7 vc cell
X8 vc cell
X9 vc cell
.ends

X0 vc block
X1 vc block
X2 vc block
X3 vc block
X4 vc block
X5 vc block
X6 vc block
X7 vc block
X8 vc block
X9 vc block
X10 vc block
X11 vc block
X12 vc block
X13 vc block
X14 vc block
X15 vc block
X16 vc block
X17 vc block
X18 vc block
X19 vc block

Vc vc 0 dc 0 ac 1

.control
set filetype=ascii
ac lin 1 1meg 1meg
write pairs.raw
.endc
