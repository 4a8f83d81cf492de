* hv MOS gate-referred noise at ID = 10 nA * W/L and |VDS| = 1.65 V, near the density of the stage-1 inputs
.lib cornerMOShv.lib mos_tt

.param wdev={w_um*1u} ldev={l_um*1u}
.csparam ibias={10n*w_um/l_um}

* Ideal sources hold the gate and the drain, so the device under test is the only noise
* source, and a CCVS turns its drain current into the output.
Vgn gn 0 dc 0 ac 1
Vdn vddn dn 0
Vddn vddn 0 1.65
Xmn dn gn 0 0 sg13_hv_nmos w={wdev} l={ldev} ng=1
Hn outn 0 Vdn 1

Vgp gp 0 dc 0 ac 1
Vdp dp vssp 0
Vssp vssp 0 -1.65
Xmp dp gp 0 0 sg13_hv_pmos w={wdev} l={ldev} ng=1
Hp outp 0 Vdp 1

.control
set filetype=ascii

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
  let id_n = op1.vdn#branch
  let id_p = op1.vdp#branch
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
write bias.raw
setplot const
let hvn_id = op1.vdn#branch
let hvp_id = op1.vdp#branch
let hvn_vgs = op1.gn
let hvp_vgs = -op1.gp
destroy op1
print target hvn_id hvp_id hvn_vgs hvp_vgs
if abs(hvn_id / target - 1) > 0.02
  echo "hvn bias: FAIL, the drain current is more than 2 % off the target"
  quit 1
end
if abs(hvp_id / target - 1) > 0.02
  echo "hvp bias: FAIL, the drain current is more than 2 % off the target"
  quit 1
end

* spectra
noise v(outn) Vgn dec 5 1 1meg
setplot noise1
write hvn_noise.raw inoise_spectrum
noise v(outp) Vgp dec 5 1 1meg
setplot noise3
write hvp_noise.raw inoise_spectrum
.endc
