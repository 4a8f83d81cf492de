* ibaprim example: the input pair and a cap_cmim unit written by examples/pair_and_cap.rs
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u.spice
.include spice/cmim_5x5.spice

* Pair from a 1 uA tail with both gates at mid-supply
Vdd vdd 0 3.3
Vg g 0 1.65
Itail s 0 1u
Vda vdd da 0
Vdb vdd db 0
Xpair da db g g s 0 ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u

* Unit capacitor driven at 1 MHz
Vc c 0 dc 0 ac 1
Xunit c 0 cmim_5x5

.control
* A vector that is missing makes a condition false, so each check passes on its true branch only.
* Each drain takes half of the tail, and about 0.4 nA more that leaves through the body at a
* VDS of 2.4 V, so the bound is 0.2 %. The unit is 1.5 fF/um2 * 25 um2 + 0.04 fF/um * 20 um.
op
let id_a = i(vda)
let id_b = i(vdb)
print id_a id_b v(s)
if abs(id_a - id_b) <= 1e-12 & abs(id_a - 0.5e-6) <= 1e-9
  echo "example: each drain takes half of the tail"
else
  echo "example: FAIL, the drain currents are not half of the tail each within 0.2 %"
  quit 1
end

ac lin 1 1meg 1meg
let cunit = imag(-i(vc)) / (2 * pi * 1e6)
print cunit
if abs(cunit - 38.3e-15) <= 0.383e-15
  echo "example: the unit capacitor is 38.3 fF within 1 %"
else
  echo "example: FAIL, the unit capacitor is not 38.3 fF within 1 %"
  quit 1
end
echo "example: PASS"
.endc
.end
