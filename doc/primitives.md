# Primitives

Every cell of the library is built from a parameter struct whose constructor
refuses every size whose drawing would break a rule of the kit. The cell's SPICE
subcircuit, its GDS cell and its LEF macro are all written from that one
description. The devices (hv NMOS, hv PMOS, cap_cmim and rhigh) are in the
`device` module, and the primitives built from them are in the `prim` module,
one file each. Sizes are integer nanometres on the 5 nm grid.

The `device` module has one file for each device and one for the row drawing
that the devices and the primitives share:

| File | Contents |
|---|---|
| src/device/mos.rs | `MosParams`, the hv NMOS and PMOS core as the PCell draws it, and its top cell |
| src/device/cmim.rs | `CmimParams` and the cap_cmim cells |
| src/device/rhigh.rs | `RhighParams` and the rhigh cells |
| src/device/row.rs | finger and contact placement as the PCell places them, and the gate bars, pads, dummy gates, source columns, straps, implants and Metal3 risers of a row of fingers |
| src/device/mod.rs | `MosKind`, `ParamError`, the top-cell assembly, the tie row, the port labels and the catalogue of cells |

The pair, the common-centroid pair, the mirror and the chopper switch take their
row drawing from `device::row`, and the two stacked rings of the common-centroid
pair and the mirror share their middle side through one function of the ring
module.

## Device cells

Each device has two cells. The core cell (`<name>_core`) is the bare device and
draws exactly what the SG13_dev PCell draws for the same parameters. The top cell
places the core and adds the straps, the tie and a label on metal for every port.

| Cell | Device | Size | Ports | Tie |
|---|---|---|---|---|
| hvn_w2u_l1u_ng2 | sg13_hv_nmos | W 2 µm, L 1 µm, 2 fingers | D G S B | ptap row under the source strap |
| hvn_w40u_l1u_ng8 | sg13_hv_nmos | W 40 µm, L 1 µm, 8 fingers | D G S B | ptap row under the source strap |
| hvn_w0p3u_l0p45u_ng1 | sg13_hv_nmos | W 0.3 µm, L 0.45 µm, 1 finger (smallest) | D G S B | ptap row under the source strap |
| hvn_w1000u_l10u_ng100 | sg13_hv_nmos | 100 fingers of 10 µm, L 10 µm (largest) | D G S B | ptap row under the source strap |
| hvp_w2u_l1u_ng2 | sg13_hv_pmos | W 2 µm, L 1 µm, 2 fingers | D G S B | ntap row in the extended NWell |
| hvp_w80u_l1u_ng16 | sg13_hv_pmos | W 80 µm, L 1 µm, 16 fingers | D G S B | ntap row in the extended NWell |
| hvp_w0p3u_l0p4u_ng1 | sg13_hv_pmos | W 0.3 µm, L 0.4 µm, 1 finger (smallest) | D G S B | ntap row in the extended NWell |
| hvp_w1000u_l10u_ng100 | sg13_hv_pmos | 100 fingers of 10 µm, L 10 µm (largest) | D G S B | ntap row in the extended NWell |
| cmim_5x5 | cap_cmim | 5 µm × 5 µm | PLUS MINUS | none |
| cmim_10x10 | cap_cmim | 10 µm × 10 µm | PLUS MINUS | none |
| cmim_2p4x2p4 | cap_cmim | 2.4 µm × 2.4 µm (smallest) | PLUS MINUS | none |
| cmim_75x75 | cap_cmim | 75 µm × 75 µm (largest square) | PLUS MINUS | none |
| cmim_2p4x2343p75 | cap_cmim | 2.4 µm × 2343.75 µm (narrowest at the largest area) | PLUS MINUS | none |
| cmim_2343p75x2p4 | cap_cmim | 2343.75 µm × 2.4 µm (the same turned) | PLUS MINUS | none |
| rhigh_w0p5u_l17p5u_b16 | rhigh | W 0.5 µm, L 17.5 µm, 16 bends (the sense ladder's segment) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w0p5u_l0p96u_b0 | rhigh | W 0.5 µm, L 0.96 µm, no bend (smallest) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w0p5u_l0p96u_b1 | rhigh | W 0.5 µm, L 0.96 µm, 1 bend | PLUS MINUS B | ptap row under the resistor |
| rhigh_w1000u_l0p96u_b0 | rhigh | W 1000 µm, L 0.96 µm (widest) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w0p5u_l1000u_b0 | rhigh | W 0.5 µm, L 1000 µm (longest) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w0p5u_l0p96u_b100 | rhigh | W 0.5 µm, L 0.96 µm, 100 bends (most bends) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w1000u_l1000u_b0 | rhigh | W 1 mm, L 1 mm, no bend (largest stripe) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w9p72u_l1000u_b100 | rhigh | W 9.72 µm, L 1 mm, 100 bends (widest at the most bends) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w10u_l6p81u_b2 | rhigh | W 10 µm, 2 bends, L 6.81 µm (least L for them) | PLUS MINUS B | ptap row under the resistor |
| rhigh_w10u_l5p11u_b3 | rhigh | W 10 µm, 3 bends, L 5.11 µm (least L for them) | PLUS MINUS B | ptap row under the resistor |
| ringsub_r0p5u_hvn_w2u_l1u_ng2_x2 | two sg13_hv_nmos | W 2 µm, L 1 µm, 2 fingers each | D1 G1 S1 D2 G2 S2 B | substrate ring, 0.5 µm |
| ringwell_r0p5u_hvp_w2u_l1u_ng2_x2 | two sg13_hv_pmos | W 2 µm, L 1 µm, 2 fingers each | D1 G1 S1 D2 G2 S2 B | n-well ring, 0.5 µm |
| ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2 | two sg13_hv_nmos | the smallest each | D1 G1 S1 D2 G2 S2 B | substrate ring, 0.3 µm (narrowest) |
| ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1 | one sg13_hv_nmos | the largest | D1 G1 S1 B | substrate ring, 1.655 µm (widest) |
| ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 | two sg13_hv_pmos | the smallest each | D1 G1 S1 D2 G2 S2 B | n-well ring, 0.3 µm (narrowest) |
| ringwell_r1p655u_hvp_w1000u_l10u_ng100_x1 | one sg13_hv_pmos | the largest | D1 G1 S1 B | n-well ring, 1.655 µm (widest) |
| ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u | interdigitated pair of sg13_hv_nmos | 8 fingers of 5 µm, L 1 µm each (the first stage's size), ABBA, 1 dummy each end | DA DB GA GB S B | substrate ring, 0.5 µm |
| ipair_hvp_w80u_l1u_ng16_abba_d1_r0p5u | interdigitated pair of sg13_hv_pmos | 16 fingers of 5 µm, L 1 µm each (the first stage's size), ABBA, 1 dummy each end | DA DB GA GB S B | n-well ring, 0.5 µm |
| ipair_hvn_w0p6u_l0p45u_ng2_ab_d1_r0p3u | interdigitated pair of sg13_hv_nmos | 2 fingers of 0.3 µm, L 0.45 µm each, AB, 1 dummy each end (smallest) | DA DB GA GB S B | substrate ring, 0.3 µm |
| ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u | interdigitated pair of sg13_hv_nmos | 100 fingers of 10 µm, L 10 µm each, ABBA, 2 dummies each end (largest) | DA DB GA GB S B | substrate ring, 1.655 µm |
| ipair_hvp_w0p6u_l0p4u_ng2_ab_d1_r0p3u | interdigitated pair of sg13_hv_pmos | 2 fingers of 0.3 µm, L 0.4 µm each, AB, 1 dummy each end (smallest) | DA DB GA GB S B | n-well ring, 0.3 µm |
| ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u | interdigitated pair of sg13_hv_pmos | 100 fingers of 10 µm, L 10 µm each, ABBA, 2 dummies each end (largest) | DA DB GA GB S B | n-well ring, 1.655 µm |

W is the total width. The ring cells and the pairs are described below. In the MOS top cells the gate bar runs above the fingers and
is contacted at its left end (G), the drains go up to a Metal1 strap (D) and the
sources down to another (S). PLUS of a cap_cmim is its TopMetal1 plate and MINUS
its Metal5 plate. An rhigh of b bends is b + 1 stripes of W by L side by side at the
PCell's ps of 0.18 µm, which is also its least. PLUS and MINUS are the Metal1 over the
contact bars at its two ends, and its body B is a p+ substrate tie that runs under the
whole resistor, 0.34 µm clear of its pSD (pSD.b).

The parameter constructors refuse every size whose drawing would break a rule of
the kit, and each error names the rule or limit:

| Refused | Reason |
|---|---|
| finger width below 0.30 µm or above 10 µm | the PCell's range (minW, maxW) |
| finger width under 0.30 µm that is no multiple of 10 nm | the PCell draws such a finger without contacts |
| hv NMOS length below 0.45 µm, hv PMOS length below 0.40 µm, any length above 10 µm | the PCell's range (minL, maxL) |
| no finger, or more than 100 | the PCell's range (maxNG) |
| a size off the 5 nm grid | the manufacturing grid |
| cap_cmim area below 1.30 µm² | MIM.f |
| cap_cmim side below 2.4 µm | TM1.a, through the via count |
| cap_cmim area above 5625 µm² | MIM.g |
| rhigh width below 0.5 µm or above 1 mm | the PCell's range (minW, maxW), and Rhi.a |
| rhigh length below 0.96 µm or above 1 mm | the PCell's range (minL, maxL) |
| fewer than 0 or more than 100 bends | the PCell's range (minB, maxB) |
| rhigh stripes that span more than 1 mm side by side, (b + 1)·W + b·0.18 µm | our bound, the PCell's maxW taken for the whole resistor, because 100 bends of 1 mm stripes give a resistor 101 mm wide that the sign-off cannot check in CI time |
| with two bends or more, an rhigh length up to GridFix(2(W + 0.2 µm)/(b + 1)) + 5 nm | the PCell shortens every stripe by that, and its bends then touch or overlap |

The PCell spreads Vmim at a pitch of 1.26 µm with 0.36 µm of MIM around them, and
its TopMetal1 plate reaches 0.42 µm past the outer vias, so a row of n vias gives a
plate n·1.26 µm wide. TM1.a asks for 1.64 µm, which takes two vias, so each side
must be at least 2·1.26 − 0.84 + 2·0.36 = 2.4 µm. The 10 nm rule never decides for
the hv devices, whose minimum is 0.30 µm, but it has its own error because the
PCell draws a finger without contacts there. MIM.f never decides once both sides
are 2.4 µm, and it keeps its own error so that a tiny plate is refused by the rule
that it breaks first.

With three stripes or more, the rhigh PCell pushes both contact heads out beyond the
ends of the stripes by W + 0.2 µm (Sal.c plus Sal.d, because ps is below them) and
shortens every stripe by the amount in the table to keep the total length. The length
must exceed that shortening. At exactly the shortening the middle stripes are drawn empty
and the bends beside them touch, and below it the bends overlap. The kit's DRC deck passes
such a drawing, and so does the sign-off's LVS, which allows a bent resistor 2 W more
for each bend (`signoff help drawn`), but Magic then extracts too short a resistor. At W = 10 µm with 2 bends, for example, the shortening is
6.805 µm, and at L = 6.8 µm the extracted length is 3.47 µm. The least accepted length of
a wide rhigh with few bends is therefore well above minL, and `RhighParams::least_length`
gives it.

The smallest and the largest size that each constructor accepts are cells of the
sign-off configuration and rows of the PCell comparison (the Own checks document,
section PCell comparison), so the kit's DRC and LVS test the bounds in every CI run. A cap_cmim's sides are tied by its area, so the
narrowest strip at the largest area is drawn both ways round.

## Guard rings

A guard ring is a closed ring of tie Activ, contacted all round and covered by a
closed Metal1 ring of the same outline. The substrate ring is p+ Activ inside a
pSD ring that overlaps it by 0.03 µm on both edges, and it goes around NMOS. The
n-well ring is n+ Activ, and an NWell covers it and everything inside it with
0.24 µm to spare (NW.e). It goes around PMOS. Both rings stay outside
ThickGateOx. The contacts are spread evenly along each side at a pitch of at
least 0.34 µm (Cnt.b), in as many rows as the width holds. The bottom and top
sides run through the corners, and the contacts of the left and right sides keep
0.18 µm from the corner rows.

`RingParams` takes the kind, the hole of the Activ ring (its inner extent) and
the ring width. `RingParams::around` gives the least hole that clears a group of
shapes, with these distances from the ring's Activ:

| Shape inside | Substrate ring | N-well ring | Rule |
|---|---|---|---|
| Activ | 0.43 µm | 0.21 µm | pSD.j1 (0.40 µm from the ring's pSD to an hv NMOS gate), Act.b |
| GatPoly | 0.07 µm | 0.07 µm | Gat.d |
| ThickGateOx | 0.27 µm | 0.27 µm | TGO.b |
| Metal1 | 0.18 µm, or 0.22 µm when the ring is wider than 0.30 µm | the same | M1.b, M1.e |
| NWell | 0.24 µm | covered | NW.f |
| pSD | 0.34 µm | 0.03 µm | pSD.b, pSD.d1 |
| EXTBlock | 0.34 µm | none | EXTB.c |

A ring cell holds a row of equal devices drawn without their own ties, so the
ring is their only body contact. Its ports are D, G and S of each device,
numbered from the left, and the ring's net B.

The hole has no upper bound of its own, so the largest ring drawn is the one
around the largest accepted content, the pairs below included.

## Interdigitated pair

The pair holds two equal hv devices, A and B, with a common source S, as an input
pair needs. Each letter of the pattern is a unit of two fingers around a drain,
with a source column on both sides, and the pattern is repeated until each device
has all its fingers. ABBA with 8 fingers per device gives the row
AABBBBAAAABBBBAA. One or two dummy fingers of the same size sit at each end of
the row, with their gates tied to the ring, which is the body net B. Going
outwards from the devices' outer source column, the dummy columns alternate
between B and S. With one dummy the outer column is on B, and with two the column
between them is on B and the outermost on S. Every diffusion is contacted, and
every dummy has one diffusion on B and one on S. We keep the two apart because
Magic reports a device whose two diffusions are one node as missing a terminal
and connects the remainder to a node of its own choosing.

The A gates are joined by a poly bar above the row and contacted at its left end
(GA), the B gates by a bar below the row and contacted at its right end (GB). The
drains of A go up to a Metal1 strap (DA) and those of B down to another (DB),
and the columns on S are joined by a Metal2 strap over the middle of the row
(S). The left dummies are contacted below the row and the right dummies above
it, each with a Metal1 line out to the ring. A dummy column on B has no Via1 and
runs on Metal1 straight to the ring on the side away from its dummy's gate
contact, up at the left end and down at the right. The row lies in ThickGateOx
that reaches 0.27 µm past its Activ and bars, and a PMOS row also in pSD as the
PCell draws it. The ring is then sized around all of it.

| Port | Net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B |
| S | common source, on Metal2 |
| B | body, the guard ring, the dummy gates and the dummy columns on B |

The subcircuit lists A, B and every dummy as its own instance, for example
`XDL1 B B S B sg13_hv_nmos w=5u l=1u ng=1` for the first dummy on the left. The
drain of a dummy is its column on B and the source its column on S.

## Common-centroid pair

The common-centroid pair holds the same two devices in two rows. The bottom row
repeats the pattern until it holds half of each device's fingers, and the top row
is the bottom row with A and B swapped, so ABBA with 8 fingers per device gives
AABBBBAA over BBAAAABB. Because each row is balanced and the top row swaps it,
each device has the same number of units in both rows and, over the two rows, one
unit at every position along them. The gate-area centroids of A and B then fall
on one point in x and in y for any balanced pattern, and AB gives the
cross-coupled ABAB... over BABA.... Each row has its dummies at both ends, wired
as in the interdigitated pair, and each lies in its own half of one guard ring
whose middle side the two halves share.

Each row is drawn as the interdigitated row, with two changes that let the rows
be joined straight across. Bar A is contacted above the leftmost device column
and bar B below the rightmost in both rows, and both drain straps of each row
reach over the first and the last drain column. Four Metal3 lines then join the
rows, each on a stack of Via1 and Via2 with a 0.4 µm Metal2 pad at both ends
(Mn.d): GA over the left device column, DA over the first drain column, DB over
the last drain column and GB over the right device column. The two source straps
meet on Metal2 over the middle source column. The ports are those of the
interdigitated pair, and the subcircuit numbers the dummies of the top row on
from those of the bottom row.

The plan names no size for the second-stage pair, so its cell is drawn at
W/L = 16/2 µm (hv NMOS, 8 fingers of 2 µm, ABBA) until the sizing of step 3
gives one. The extreme cells are 4 fingers of 0.3 µm at the least length (AB,
one dummy, 0.3 µm ring) and 100 fingers of 10/10 µm (AB, two dummies, 1.655 µm
ring) of each kind.

## Cascoded mirror

The mirror (`prim::mirror`) holds an input branch and one to four output
branches, each a mirror device under its cascode. Output branch k has `ratios[k]`
times the fingers of the input branch's devices, so it carries that multiple of
the input current. The mirror gates take IN, the drain of the input cascode, so
the input branch is diode-connected through its cascode and every mirror device
sits at the same drain voltage. The cascode gates take VCAS, which the circuit
around the mirror sets.

The mirror devices share one row. Each unit is two fingers around a drain with a
source on both sides, so neighbouring units of different branches share their
source. In common centroid the row is symmetric about its middle, so that every
branch has its centroid there, and a branch with an odd unit count (at most one)
takes the middle unit. Each half, or the whole row when interdigitated, is
filled place by place, each place going to the branch that lags most behind its
share. The plan's bias mirror has 2 units in the input branch (0) and 10 in each
output (1 and 2), and its row of units reads 12012121212 21212121021.
The cascodes of each branch sit together in a second row, a dummy finger between
two branches. Both rows have one or two dummies at each end, wired as in the
pair, and each row lies in its own half of one guard ring.

The mirror drains rise on Metal1 to one Metal2 track per branch over the mirror
row. A Metal3 line takes each track up across the shared ring side to a Metal2
strap over its branch's cascode sources. The cascode drains of each branch meet
on a Metal1 strap over the cascode row, and IN comes down from its strap on
Metal3 to the gate bar under the mirror row. The mirror sources are joined on
Metal2 over the mirror row.

| Port | Net |
|---|---|
| IN | input current, the input cascode's drain and every mirror gate |
| OUT1 to OUTk | output currents, the drains of the output cascodes |
| VCAS | cascode gates |
| S | mirror sources, on Metal2 |
| B | body, the guard ring and the dummies |

The subcircuit has XM0 and XC0 for the input branch and XMk and XCk for output k,
with the inner nodes N0 to Nk between each mirror device and its cascode, for
example `XM1 N1 IN S B sg13_hv_nmos w=20u l=4u ng=20`. The plan gives the bias
mirror's currents (100 nA in, 0.5 µA out to each stage-1 side, so ratios 5 and
5) but no sizes, so its cells are drawn in both types at 4 fingers of 1/4 µm for
the mirror devices and 2 fingers of 1/1 µm for the cascodes, in common centroid,
until the sizing of step 3 gives them. The extreme cells of each type are one
output of ratio 1 with 2 fingers of 0.3 µm at the least length (interdigitated,
one dummy, 0.3 µm ring) and four outputs of ratio 1 with 100 fingers of 10/10 µm
(common centroid, two dummies, 1.655 µm ring), 5.3 mm long.

## Capacitor array

The array (`prim::caparray`) holds equal cap_cmim units in groups, each group a
capacitor whose bottom plates (Metal5) are its port and whose top plates
(TopMetal1) join one of one or two top nets. The plan's input array has the
groups CINP (200 units) and CFBP (2) on the top net XP, and CINN and CFBN on XN,
so that X is on the top plates, which have the least capacitance to the
substrate. Every group is placed point-symmetric about the middle of the array,
so all groups share one centroid. With two top nets the columns alternate as
ABBA between them. The pairs of places nearest the middle are handed out first,
each to the group that lags most behind its share, so that a small group such as
CFBP lands at a middle distance from the centre rather than at it. Places left
over are dummies, and a ring of dummy units goes around the array. A dummy's
bottom plate is on VSS and its top plate floats.

The unit pitch keeps the Metal5 plates 0.24 µm apart (Mn.e, 0.6 µm over 10 µm by
Mn.f), the TopMetal1 plates 1.64 µm (TM1.b) and leaves room for a TopMetal2 line
per column (TM2.a and TM2.b). For the 5 µm unit both pitches are 6.68 µm.

Each column has a Metal4 track for every group in it and one for VSS, running
under the units, and each unit has a Via4 from its plate margin down to its
group's track. The tracks run down past the dummy ring to a Metal3 bus per group
under the array, and the buses lie under a Metal5 shield on VSS. The feedback
plates of Cfb can so be routed on from the array without passing under X, whose
every femtofarad to them costs about 1.3 % of gain (design review, finding 4).
Each unit of a group has a TopVia2 on its top plate to a TopMetal2 line over its
column. The lines of the first top net rise to a TopMetal2 bus over the array and
those of the second come down to one under it.

| Port | Net |
|---|---|
| top nets, XP and XN in the input array | top plates, on TopMetal2 |
| groups, CINP to CFBN in the input array | bottom plates, on Metal3 |
| VSS | the dummies' bottom plates and the shield, on Metal5 |

The subcircuit has one `cap_cmim` instance per unit, top plate first (for example
`XC1 XP CINP cap_cmim w=5u l=5u`), and XD1 onwards for the dummies with their top
plates on DT1 onwards. The cells are the small array (CA and CB of 4 units each
on TA and TB), the input array (20 by 21 units inside a ring, 146 by 166 µm),
one unit of 2.4 µm and one of 75 µm, each in its ring, and the most units that
the constructor takes, four groups of 128 units of 2.4 µm.

## Chopper switch

The chopper switch (`prim::chopper`) is four transmission gates, each an hv NMOS
and an hv PMOS in parallel. While PH1 is high (PH1B low) INP passes to OUTP and
INN to OUTN, and while PH2 is high (PH2B low) they cross, INP to OUTN and INN to
OUTP. Every TG has a dummy TG on its output side, which is the side of Cin in the
input chopper. The dummy has the main device's length and fingers at half its
finger width, its source and drain both on the output, and its gates on the
opposite phase, so it takes up about the channel charge that the main device
leaves on the output when it opens. The dummy must itself be a legal device,
which asks for a main finger width of at least 0.60 µm on a 10 nm step (design
review, finding 10).

Each main device is followed by its dummy along one row, the NMOS row in a
substrate ring (VSS) and the PMOS row above it in an n-well ring (VDD). Every
device is its own Activ island with the gate bar and straps of the device cell.
The drains of the main devices, both straps of the dummies and every gate rise
on Metal1 to a Metal2 track per net over the row, and the main sources fall to a
Metal2 track per input under it. The tracks of both rows run out to the right of
the rings, where one Metal3 riser per net joins them.

| Port | Net |
|---|---|
| INP, INN | inputs, on Metal3 |
| OUTP, OUTN | outputs, on Metal3 |
| PH1, PH1B, PH2, PH2B | the two phases and their complements, on Metal3 |
| VDD | PMOS body, the n-well ring |
| VSS | NMOS body, the substrate ring |

The subcircuit has XN1 to XN4 and XP1 to XP4 for the TGs in the order of the
table above and XDN1 to XDP4 for their dummies, for example
`XN1 OUTP PH1 INP VSS sg13_hv_nmos w=4u l=0.45u ng=2` and
`XDN1 OUTP PH1B OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=2`.

The input chopper (CHin) must stay under about 2.5 kΩ at ss_hot over the whole
input common-mode range, or its RC lag with Cin costs more gain than its budget
(design review, finding 6). Near 2.0 V at 3.0 V supply the NMOS is almost off and
the PMOS carries the signal, so the PMOS is twice as wide. The cell
chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u has an NMOS of 2 fingers of
2 µm at 0.45 µm and a PMOS of 4 fingers of 2 µm at 0.40 µm. The output chopper
(CHout) sits at the cascode sources, where a few kΩ cost nothing, and is drawn
at 1 µm and 2 µm with one finger each at the least lengths until the sizing of
step 3 gives its size. The extreme cells are one finger of 0.60 µm for both types
at the least lengths (0.3 µm ring), and 20 fingers of 10/10 µm for both
(1.655 µm ring), 1.7 mm long.

## rhigh segment ladder

The ladder (`prim::ladder`) holds N equal rhigh segments in series, with a tap at
each of the N − 1 joints. The segments stand side by side in one row at the least
SalBlock space (Sal.b, 0.42 µm), all the same way up, with one more segment of the
same size at each end as a dummy. A substrate ring goes around the row and is the
body B. The ring keeps 0.34 µm from the segments' pSD (pSD.b) and from their EXTBlock
(EXTB.c). The PLUS head of each dummy is tied down to the ring on Metal1, and its
MINUS head is left open. We do not tie both heads, because Magic extracts a bent rhigh
whose two heads are on one net with twice its length and a width that changes from run
to run and is often below zero, once the PCell pushes the contacts out with an odd
stripe count (2, 4 and 16 bends gave that), and the sign-off then refuses the netlist.
With one head open every dummy is extracted at its drawn size.

Each joint is a Metal1 path from the MINUS head of one segment to the PLUS head of
the next. With an odd bend count both heads lie at the bottom, and the joint runs
under the row. With an even bend count the MINUS head is at the top, so the joint
runs over the segment, down the gap to the next one and under it to its PLUS head.

| Port | Net |
|---|---|
| PLUS | first head of the first segment |
| T1 to T(N−1) | the joints, counted from PLUS |
| MINUS | last head of the last segment |
| B | body, the ring and the dummies' PLUS heads |

The subcircuit has XR1 to XRN from the PLUS end, for example `XR1 PLUS T1 B rhigh
w=0.5u l=17.5u b=16 ps=0.18u`, and the dummies XD1 and XD2 with their open heads on
DT1 and DT2 (`XD1 B DT1 B rhigh ...`). The LEF lists the Metal1 of the open heads as
obstructions.

The typical cell, ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u, is the common-mode sense
of the amplifier. Its PLUS and MINUS go to the two outputs, and T1 then sits at their
mean. Each segment is 0.5 µm wide with 16 bends and 17 stripes of 17.5 µm, and it is
998.7 kΩ in ngspice with the kit's typical models at 27 °C (res_typ, the same from
0.05 V to 1.65 V across it). The cell measures 50.1 µm by 22.1 µm.

The row of segments and dummies may be at most 1 mm long, the span that we allow one
rhigh, because a longer row puts a ring of hundreds of thousands of contacts around it,
which the sign-off cannot extract in CI time. The segment size therefore sets the most
segments. The least rhigh is 0.9 µm wide with its SalBlock and lies at a pitch of
1.32 µm, so a ladder of it holds at most 755 segments (998.82 µm). The extreme cells
are one segment of the least rhigh (0.5 µm by 0.96 µm, no bend) in the narrowest
ring, 755 of them in the widest, and the widest single segment 1 mm long,
332.65 µm with no bend, in the widest.

## Refusals of the primitives

Besides everything that the device constructor refuses for either device, the
constructors refuse:

| Refused | Reason |
|---|---|
| a ring narrower than 0.30 µm | one contact with its Activ enclosure (Cnt.a, Cnt.c) |
| a ring wider than 1.655 µm | a fifth contact row, which Cnt.b1 would space wider |
| a zero or off-grid ring width or hole | the manufacturing grid |
| a hole that does not clear its content by the distances of the section Guard rings | the rule named in its table |
| content farther than 20 µm from the ring | LU.b for a substrate ring, LU.a for an n-well ring |
| devices A and B of different kind, width, length or finger count | a pair must be matched |
| an empty pattern, a letter other than A or B, or unequal counts of A and B | the pattern must balance |
| an odd finger count, or one that fills no whole number of repeats | each unit is two fingers |
| in a common-centroid pair, a finger count that does not give each row whole repeats of the pattern (ABBA needs a multiple of 8, AB of 4) | each row holds half of each device |
| no dummy at the ends, or more than two | at least one is needed, and more would only add area |
| a mirror whose cascode is of the other type | one ring and one body for both rows |
| no output branch, or more than four | each branch takes a Metal2 track over the mirror row |
| an output ratio below 1 | a branch carries a whole multiple of the input current |
| an output device of more than 100 fingers | the PCell's maxNG |
| in a common-centroid mirror, more than one branch of an odd unit count | only one unit fits in the middle |
| an array with no group or more than four, or a group of no unit | five tracks fit under the least unit |
| a port name other than capital letters and digits, VSS, or one used twice | the ports must be distinct |
| more than two top nets | the ABBA columns take two |
| a group of more than 5625 µm² of MIM | MIM.g, because LVS merges a group's units into one device |
| more than 512 units in all | the largest array that the sign-off extracts in about a minute |
| with two top nets an odd unit count, and with one more than one | each group must be point-symmetric, and only one unit fits in the middle |
| a TG main finger width below 0.60 µm or off the 10 nm step (0.59 and 0.605 µm are refused) | its half-size dummy must be a legal finger on the 5 nm grid |
| a TG whose NMOS is no hv NMOS or whose PMOS is no hv PMOS | each row has its own ring |
| a TG device of more than 20 fingers | the largest switch that the sign-off extracts in about a minute, where one of 100 fingers of 10/10 µm was still being extracted after 14 minutes |
| a ladder of no segment, or one whose row of segments and dummies is longer than 1 mm | our bound, the span that we allow one rhigh |
| a tap count other than one less than the segment count | a ladder has a tap at each joint |

## LEF macros

Each top cell has a LEF macro of CLASS BLOCK whose pins list all metal of their
net. The metal of the nets that are no port, the inner nodes of a mirror and the
floating top plates of the dummy capacitors, is listed as OBS. The committed copies in lef/ are written by `make lef`.
lef21 3.0.0-pre.2, the newest release that the registry serves, writes a semicolon
after each macro name, which the LEF standard does not have and which makes
OpenROAD's reader drop the file. The library removes it after writing, and a unit
test fails once lef21 stops writing it, so that the correction can go.
