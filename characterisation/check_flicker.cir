* Second simulation of the 1/f fit: common-source stages with noiseless 10 Mohm loads, W = L = 2 um at 10 nA * W/L and |VDS| = 1.65 V
.lib cornerMOShv.lib mos_tt

.param wdev=2u ldev=2u
.csparam ibias=10n

* The supplies sit 0.1 V beyond 1.65 V, which the target current drops across the load.
Vgn gn 0 dc 0 ac 1
Rn vddn dn 10meg noisy=0
Vddn vddn 0 1.75
Xmn dn gn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1

Vgp gp 0 dc 0 ac 1
Rp dp vssp 10meg noisy=0
Vssp vssp 0 -1.75
Xmp dp gp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1

.control

* gate search
* The loop variables live in the const plot, because each op plot is destroyed after it is
* read and a vector made there would go with it.
setplot const
let target = ibias
let low_n = 0
let high_n = 1.5
let low_p = 0
let high_p = 1.5
repeat 40
  let vgs_n = (low_n + high_n) / 2
  let vgs_p = (low_p + high_p) / 2
  alter vgn dc = vgs_n
  alter vgp dc = -vgs_p
  op
  setplot const
  let id_n = -op1.vddn#branch
  let id_p = op1.vssp#branch
  destroy op1
  if id_n < target
    let low_n = vgs_n
  else
    let high_n = vgs_n
  end
  if id_p < target
    let low_p = vgs_p
  else
    let high_p = vgs_p
  end
end

* bias at the found gates
alter vgn dc = vgs_n
alter vgp dc = -vgs_p
op
setplot const
let hvn_id = -op1.vddn#branch
let hvp_id = op1.vssp#branch
let hvn_vds = op1.dn
let hvp_vds = -op1.dp
destroy op1
print target hvn_id hvp_id hvn_vds hvp_vds
if abs(hvn_id / target - 1) > 0.02
  echo "hvn bias: FAIL, the drain current is more than 2 % off the target"
  quit 1
end
if abs(hvp_id / target - 1) > 0.02
  echo "hvp bias: FAIL, the drain current is more than 2 % off the target"
  quit 1
end

* gate-referred density at 10 Hz
ac lin 1 10 10
let gain_n = mag(v(dn))
let gain_p = mag(v(dp))
noise v(dn) Vgn lin 1 10 10
noise v(dp) Vgp lin 1 10 10
let hvn_svg_10hz = (noise1.onoise_spectrum / ac1.gain_n)^2
let hvp_svg_10hz = (noise2.onoise_spectrum / ac1.gain_p)^2
print hvn_svg_10hz hvp_svg_10hz

.endc
.end
