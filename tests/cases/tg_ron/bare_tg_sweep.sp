* bare_tg_sweep: the kit's devices of one chopper switch, swept in DC around the common mode
.lib cornerMOShv.lib mos_tt

.param vdd=3.3
.param dcm=0.5
.csparam common={vdd/2+dcm}

Vdd vdd 0 {vdd}
Vin in 0 {vdd/2+dcm}
Vout out 0 {vdd/2+dcm}
XMN out vdd in 0 sg13_hv_nmos w=4u l=0.45u ng=2
XMP out 0 in vdd sg13_hv_pmos w=8u l=0.4u ng=4

.control
* The current is read at the input side, the bench reads it at the output side.
let start = common - 20e-3
let stop = common + 20e-3
dc Vout $&start $&stop 2e-3
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(out) v(in) i(Vin)
.endc
.end
