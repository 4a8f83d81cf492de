# Own checks

The kit's DRC deck and LVS, which `signoff` runs on every cell, cannot see every
fault of a primitive, and the deck prints no figure for the rules whose margin
we want to see. The library therefore has checks of its own, one to a section here. `make check`
runs them all, the on-resistance bench through `signoff` and the others through
Make targets of their own, and `make test-python` runs their pytest cases.

## PCell comparison

The core cell of every device must draw exactly what the SG13_dev PCell draws
for the same parameters. `make compare` runs scripts/pcell_compare.py in
KLayout (`klayout -zz`, with KLAYOUT_PATH at the kit's klayout folder) on the
comparison list that `make` writes (build/pcell_compare.tsv). Each row names a
GDS file, its core cell, the PCell (nmosHV, pmosHV, cmim or rhigh) and its
parameters. The check draws each PCell and prints, for each layer, our area, the
PCell's area and the area of their XOR in µm². A row fails on any XOR area, on a
layer that only one of the two cells has, and on a text that differs in string,
layer, place, rotation or size. A PCell that draws nothing or prints while it
draws, a bad row and a missing or garbled GDS fail as well, and the last line is
`pcell_compare: PASS` or `pcell_compare: FAIL`. The run sets TMPDIR to a folder
of its own, because the kit's PCell library writes and deletes its preprocessed
modules there under fixed names.

### Tests

The tests (tests/test_pcell_compare.py) run the script on cells drawn from the
PCells and on altered copies in tests/cases/pcell_compare/. Equal rows of each
device pass, and the six rows of the two MOS types and cap_cmim pass three times
over in two orders in one run. A contact moved by a grid step, a missing or an
extra layer, a moved or turned text and a changed rhigh label fail, one
differing row fails the list in either order, and bad rows, lengths and bend
counts, a missing or garbled GDS or list, a stand-in PCell that draws nothing or
prints, and a KLayout path without the kit's library fail. The areas of the
5 µm cap_cmim are compared with a hand calculation.

## LEF read

`make lef-read` reads every built and every committed LEF with OpenROAD, after the
sg13g2 technology LEF of the flow's platform, and compares each macro with the top
cell of its GDS. It fails on any warning or error of the reader, on a file that
leaves no macro, on a size that differs from the cell's bounding box and on pins
that differ from the port labels. Its tests (tests/test_lef_read.py) include a copy
of a LEF with the semicolon put back (tests/cases/lef_read/semicolon/), which
the library removes after writing (the Primitives document, section LEF macros).

## Ring and dummy check

LVS compares each layout with a schematic that the same generator writes, so a
ring or a dummy that the generator leaves out is missing from both and LVS still
passes. `make rings` runs scripts/rings_dummies.py, in
KLayout Python, on the GDS of every cell that signoff/primitives.toml lists, and
it takes its expectation from the layout alone. It flattens each cell and finds:

- channels (GatPoly over Activ), NMOS outside NWell and pSD and PMOS inside both,
- ties (Activ without a gate), p+ outside NWell for the substrate and n+ inside
  NWell for a well,
- rings, each a tie with a hole or a tie whose outline holds a channel, and
  tie pieces of one kind that together surround a channel (a ring broken apart),
- rows, each an Activ with channels, with its fingers ordered along it.

A ring's kind is the tie kind of the larger part of its Activ. Its outer sides
are the bottom and top across the whole width and the left and right between
them. A ring with more than one hole, such as that of the common-centroid pair,
also has a shared side between each two neighbouring holes. It runs across the
width of the holes and is named by the two rows nearest it, one in each hole.
A ring passes when:

- its Activ is closed, so no stretch of its inside reaches its outline,
- no two matched rows lie in one hole, so a ring that holds two matched rows
  has a closed side between them,
- every side, a shared one too, carries the ring's own implant (pSD and no
  NWell for a substrate ring, NWell and no pSD for an n-well ring),
- every side holds a contact, with no run longer than 2 µm without one (the
  drawn rings leave at most about 0.3 µm, at the corners),
- the Metal1 over it closes around the same channels and runs unbroken along
  every shared side, where a cut would leave the outer Metal1 closed.

Nets come from KLayout's netlist extraction of the same cell, with the substrate
ties on one global net. A finger is a dummy when its gate is on the body net, or
when its gate and both its diffusions are on one net. A gate on one of its own
diffusions alone is a diode, such as the reference device of a mirror, so it is
not a dummy. A row is matched when its other fingers have gates on two or more
nets, or when fingers of one gate net form more than one device. That is the
case when they share one diffusion net and their other diffusions lie on two or
more nets, as in the mirror row, or when they fall into chains that share no
diffusion net, as the branches of the cascode row. The fingers of one device in
series, whose diffusions are not strapped, stay one chain. The device pitch of a
row is the least spacing of neighbouring fingers between its first and last
device finger.

Every cell that holds a ring or a matched row is judged. Every NMOS channel must
lie inside a closed substrate ring and every PMOS channel inside a closed n-well
ring. Beside each end device of a matched row, the next finger out must be a
dummy at exactly the device pitch. So a pair whose inner dummy of two is deleted
or moved away fails, because its end device then faces bare diffusion. A pair
whose outer dummy of two is deleted passes, because the inner one still sits at
the pitch. A cell with neither a ring nor a matched row, such as a device cell
with its tie strip, is printed as not judged. Each ring and each row gets a
line, each fault a line that names the side or the finger (counted from 0 at the
left or bottom end), and the last line is `rings_dummies: PASS` or
`rings_dummies: FAIL`.

Besides the channels, the check finds rhigh resistors as the kit's LVS derives
them, from PolyRes under EXTBlock that touches GatPoly, outside Activ and under
pSD, nSD and SalBlock. The kit's other excluding layers, such as nBuLay and
ThickGateOx, are not looked at. Each merged body is one resistor, its stripes
and bends included, and its heads are the GatPoly pieces that touch it. A tie
whose outline holds an rhigh is a ring just as one that holds a channel, so the
ring of a ladder gets the same judgements and lines as a MOS ring. An rhigh
outside NWell needs a closed substrate ring and one in NWell an n-well ring.
PolyRes that forms no rhigh, an rhigh with other than two heads and one partly
in NWell fail in every cell.

Bodies of equal size in one line in one ring hole form an rhigh row, whose
segments are counted from 0 at the left or bottom end, dummies included. A
segment is a dummy when one of its heads is on the body net or both are on one
net, so a floating segment is no dummy. A row with a segment in series is judged
like a matched row. Beside each end segment the next segment out must be a dummy
at exactly the segment pitch, which is the least spacing from the first segment
in series to the last, or the nearer dummy's spacing when only one segment is in
series. A lone rhigh, such as a device cell with its tie strip, is no row. For
the sense ladder the check prints:

```
ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u ring 1: substrate, closed, 416 contacts (bottom 147, top 147, left 61, right 61), holds 4 rhigh resistors
ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u rhigh row 1: 4 segments, segment pitch 12.2 um, 2 in series, dummy at both ends
```

The pitch is 17 stripes of 0.5 µm with 16 spaces of 0.18 µm, 0.2 µm of SalBlock
on each side and the 0.42 µm SalBlock space.

When two matched rows share a hole, the Activ of the ring that lies between them
is laid on the line along the missing side. With no Activ there the side is
reported as missing, and every bare stretch of a broken side as a gap. A matched
row beside plain devices in one hole, or two plain devices such as those of a
ring group, need no side between them. For the 40/1 µm NMOS pair the check
prints:

```
ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u ring 1: substrate, closed, 204 contacts (bottom 80, top 80, left 22, right 22), holds 18 NMOS channels
ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u row 1: 18 fingers, device pitch 1.38 um, gates on 2 nets, dummy at both ends, gate area 80 um2 and 10 um2 of dummies
```

A test holds these figures against a hand count. The ring measures 27.22 µm by
8.66 µm outside with a hole 7.66 µm high and takes one row of contacts, 80 on
each long side and 22 on each short one. Sixteen fingers of 5 µm by 1 µm give
80 µm², the two dummies 10 µm², and the pitch is a 0.16 µm contact, 0.11 µm to
the gate on each side and the 1 µm gate.

### Tests

Besides that hand count, the tests (tests/test_rings_dummies.py) draw their
layouts from text files in tests/cases/rings/, which
make_cases.py there writes, or mutate flat copies of built cells as
tests/cases/rings/mutations.toml lists. A ring cut by one 5 nm gap, a ring of
two opposite sides alone, a side without pSD or with pSD on an n-well ring, a
Metal1 ring cut alone, a ring without contacts, a contact run of 2.005 µm, a row
without its left or its right dummy, a dummy 5 nm off the pitch and an end
finger wired as a diode must fail, and so must a missing, garbled or truncated
GDS and a cell that is not in its file. A contact run of exactly 2 µm and a
ring around one device pass. Of two matched rows in a ring with two holes, rows
in one hole (along x and along y), a 1 µm gap across the shared side, a 5 nm
cut in its Metal1 alone, a shared side without pSD and a run of 2.005 µm between
its contacts must fail, while the
closed ring, a run of exactly 2 µm and two plain devices in one hole pass. The mutations of built cells delete a whole ring
side, cut a gap across a side on Activ alone, delete the inner dummy of two or
move it 25.7 µm out of the row, and each must fail with a line that names the
side or the finger. On the 16/2 µm common-centroid pair they delete the Activ
and contacts of the shared side between the two holes, or cut a 1 µm gap on
Activ centred in it. On the mirrors they delete the left end dummy of the least
mirror's mirror row and the right end dummy of the plan mirror's cascode row, or
move the right end dummy of its mirror row 5 nm off the pitch. Deleting the
outer dummy of two must pass. A unit test gives the rule for several devices on
one gate net its mirror and cascode rows in both orders, one device with its
diffusions strapped and one in series without straps.

The ladder cases (the `rhigh_*` files of tests/cases/rings) hold a good row, a
row without its left or right dummy, a right dummy 5 nm out or 5 nm in, a
single segment with its left or right dummy 5 nm farther out, a floating dummy,
a turned ladder, an open ring, a Metal1 cut in the ring, a ladder without its
ring or in NWell, an rhigh with one head, PolyRes without nSD, and a lone rhigh
with and without a ring. The mutations of the built ladders delete a ring side
whole (the top side of the 755-segment ladder, the left side of the least one),
or its Activ and contacts alone (the bottom side of the 332.65 µm one), and cut
Activ gaps of 1.955 µm (right side of the least ladder), 1.435 µm (top side of
the sense ladder) and 1.285 µm (its bottom side). They also delete the sense
ladder's left dummy and move the right dummy of the 755-segment ladder 5 µm out.
Each must fail with a line that names the side or the segment.

## Centroid check

`make centroid` runs scripts/centroid.py on every matched group that
data/centroid.toml lists. A group names its cell, a label for each device and a
bound in nm. The check flattens the cell and traces the nets through GatPoly,
the source and drain diffusions, Cont, Metal1 to TopMetal2 and their vias, with
the labels of the text layers. In a pair a device is every channel (GatPoly over
Activ) whose gate poly lies on the net of its label. The devices of a mirror
share their gate, so a group with `by = "stack"` names the mirror gate (`gate =
"IN"`) and the cascode gate (`through = "VCAS"`), and the device of OUT1 is every
channel on the mirror gate that shares a diffusion with a cascode channel whose
other diffusion is on OUT1. In a group with `by = "plate"` a device is every MIM
unit with its bottom plate (Metal5) or its top plate (TopMetal1 through Vmim) on
the net of its label. For each device the area-weighted centroid of
its channels is computed exactly from integer moments and printed in nm. The
offset in x and in y is the largest centroid less the least one over the group,
and the group fails when either exceeds its bound. A drawn common-centroid group
has a bound of 0 nm, and any other bound must be on the 5 nm grid and carry a
reason. A label on no metal, a label on two nets, two labels on one net, a net
that reaches no channel and a malformed groups file all fail, and the last line
is `centroid: PASS` or `centroid: FAIL`.

The groups are GA against GB of the four ABBA interdigitated pairs and of the
five common-centroid pairs, the branches of the four common-centroid mirrors and
the groups of the three capacitor arrays of more than one group. The AB
interdigitated pairs and the interdigitated mirrors of one output have no common
centroid (their offset is one unit), so they hold no group. In the `make
centroid` of 2026-12-25 every group had an offset of 0 nm in both axes.
The check judges positions only. A device that loses channels evenly about the
centroid, or whose area differs from the other's, passes it, and LVS is what
catches a changed finger count.

The check weighs the mirror devices only. The cascodes of a branch sit together,
so their own centroid is not judged, and a stray cascode finger that reaches no
mirror device passes as long as every branch has one that does. Two MIM units
that touch are read as one.

### Tests

The tests (tests/test_centroid.py) draw their layouts from tests/cases/centroid/,
which make_cases.py there writes. Offsets of one grid step past a bound of 0 nm
and of 10 nm fail in x and in y, offsets at the bound pass, two groups fail in
both orders, and a centroid is compared with a hand calculation. Gates joined
only through Via2 and Metal3 are one device. A single-device group, an empty
cell, a missing or garbled GDS, a missing cell and a bad groups file fail. For
plates and stacks there are small arrays and mirrors at an offset of 0 nm and one
grid step past the bound, a unit on two labels, a cascode that reaches no mirror
device and one that is shorted across, and three devices whose worst pair is
picked in both orders.

## LU.b measurement

`make latchup` runs scripts/latchup_reach.py on every cell of the sign-off list.
It flattens each cell and takes as N+ area the Activ outside pSD and NWell,
gates included, and as substrate ties the Activ pieces without GatPoly that lie
in pSD outside an NWell. The figure of a cell is the largest Euclidean distance
from any point of its N+ area to the nearest tie, and the cell passes when it is
at most the 20 µm of LU.b. The kit's DRC runs LU.b through `signoff` as well,
but it only flags N+ Activ that touches no 20 µm growth of the ties and prints no
figure, so we print the figure and the place of the worst point.

The worst point often lies inside the N+ area, for example along the centre line
of a long row in a ring, so vertices alone would miss it. The N+ area is cut
into boxes, which are halved by branch and bound. The distance to each tie edge
is convex, so over a box it is largest at a corner, and the least of those
corner maxima bounds the box from above. The search stops when the upper and
lower bounds lie within 0.5 nm. A cell whose bounds straddle 20 µm, or whose
search reaches 200000 boxes, fails as undecided, so a cell drawn at exactly
20 µm can fail. A cell without N+ outside an NWell passes with a line that says
so, and one with N+ but no tie fails. Only NWell is read as a well, and a tie
needs no contact to count.

| Cell | Worst distance | Run |
|---|---|---|
| hvn_w1000u_l10u_ng100 (tie strip beside the device) | 11.000 µm | `make latchup`, 2026-12-25 |
| ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u | 6.330 µm | the same |
| ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u | 2.330 µm | the same |

### Tests

The tests (tests/test_latchup_reach.py) draw their layouts from
tests/cases/latchup/, which make_cases.py there writes. A worst point 19.995 µm
from its tie passes and one at 20.005 µm fails, a worst point inside the N+ area
is found, two cells and two ties at unequal distances are taken in both orders,
and a distance of 15 µm (9 µm across and 12 µm up from a tie corner) is compared
with the hand figure. A cell with no N+ area passes, and N+ without a tie, a
missing or garbled GDS, a missing cell and a missing configuration fail.

## Wide-metal spacing check

Beside a wide metal line the SG13G2 layout rules ask for more than the least
space of the layer. `make wide-metal` runs scripts/wide_metal.py on every cell of
the sign-off list and measures that space on the merged flat metal of each cell.
The rules are those of the kit's DRC deck, with its names and values:

| Rule | Layer | Line wider than | Parallel run longer than | Space |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.30 µm | 1.0 µm | 0.22 µm |
| M1.f | Metal1 | 10.0 µm | 10.0 µm | 0.60 µm |
| M2.e to M5.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.39 µm | 1.0 µm | 0.24 µm |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 µm | 10.0 µm | 0.60 µm |
| TM2.bR | TopMetal2 (134/0) | 5.0 µm | 50.0 µm | 5.0 µm |

As in the deck, the wide part of a layer is what survives an undersize by half
the width followed by an oversize by the same amount, so a line of exactly the
width is not wide. TopMetal2 under IND (27/0) is left out of the wide part of
TM2.bR, as the deck does. A space check of the whole layer in the projection
metric then finds the facing edges, between two polygons or across a notch of
one, and a pair counts when its common run along the wide part is longer than
the rule's run. A line that is wide over only part of a straight edge therefore
counts with that part alone. The search reaches twice the rule's space, so a
cell that keeps the rule still gets a margin, which is the measured space less
the rule's space. Each layer gets a line with its least margin over its rules and
the two edges that give it, in µm of the cell, and the cell fails on any negative
margin. For the 0.5 µm substrate ring cell the check prints:

```
ringsub_r0p5u_hvn_w2u_l1u_ng2_x2 Metal1: margin +0.000 um by M1.e, space 0.220 um against 0.22 um, between (1.42, 0.53)-(4.34, 0.53) and (1.42, 0.75)-(4.34, 0.75) um
PASS ringsub_r0p5u_hvn_w2u_l1u_ng2_x2: least margin +0.000 um, on Metal1 by M1.e
```

A layer without a wide line, or whose wide lines have no neighbour within the
search, gets a line that says so and no margin. A layer that the cell does not
draw gets no line. Each cell ends with its least margin and the run with the
least margin of all cells, before `wide_metal: PASS` or `wide_metal: FAIL`. A
missing or unreadable GDS, a cell missing from its file, an empty cell, a
slanted metal edge, a bad configuration and a crash fail.

### Against the kit's deck

signoff's DRC runs the kit's deck, and that deck does not catch the space
between two lines that are both wide. Six probe cells of two parallel lines were
run through `signoff run --only drc` on a scratch configuration (run of
2026-12-25, KLayout 0.30.8), and the deck passed every one of them, although it
ran M1.e, M1.f, M2.e, M2.f, M3.e and TM2.bR:

| Probe | Lines | Space | Rule asks |
|---|---|---|---|
| probe_m1e_215 | Metal1, 1 µm wide, over 5 µm | 0.215 µm | 0.22 µm (M1.e) |
| probe_m2e_235 | Metal2, 1 µm wide, over 5 µm | 0.235 µm | 0.24 µm (M2.e) |
| probe_m3e_235 | Metal3, 1 µm wide, over 5 µm | 0.235 µm | 0.24 µm (M3.e) |
| probe_m1f_590 | Metal1, 11 µm wide, over 11 µm | 0.59 µm | 0.6 µm (M1.f) |
| probe_m2f_590 | Metal2, 11 µm wide, over 11 µm | 0.59 µm | 0.6 µm (M2.f) |
| probe_tm2_4950 | TopMetal2, 6 µm wide, over 60 µm | 4.95 µm | 5 µm (TM2.bR) |

The same run failed two Metal1 lines 0.175 µm apart by M1.b and an N+ island
40 µm from its tie by LU.b, so the run itself works. The deck checks each metal
against its own wide part with shielding. A copy of its Metal1 line, run in the
KLayout module 0.30.12, found a wide line beside a narrow one but never two wide
lines facing each other. Our check fails every probe, the probes are cases of
its tests, and the pending list carries the row `ibaprim:tool:wide_metal_drc`
with this reason. Our own cells need the check, because the array of one 75 µm
unit has Metal5 plates of two rows facing each other at exactly 0.6 µm and the
array buses face each other at 0.4 µm on Metal3.

To repeat the probe:

```
python3 tests/cases/wide_metal/write_probe.py /tmp/probe
cd /tmp/probe
signoff validate signoff/probe.toml
signoff run signoff/probe.toml --only drc -v
```

### Results

Every one of the 60 cells in the sign-off list passed:

| Cells | Least margin | Run |
|---|---|---|
| the 20 ring, pair, common-centroid pair, mirror, chopper and ladder cells with a 0.5 µm or 1.655 µm ring | +0.000 µm on Metal1 by M1.e, between the inner edge of the ring's Metal1 and the Metal1 0.22 µm inside it | `make wide-metal`, 2026-12-25 |
| the three capacitor arrays of more than one group | +0.160 µm on Metal3 by M3.e, between two buses | the same |
| the array of one 75 µm unit | +0.000 µm on Metal5 by M5.f, between the plates of two rows of units | the same |
| the other 36 cells | none, no wide line has a neighbour within the search | the same |

### Tests

The tests (tests/test_wide_metal.py) draw their layouts from
tests/cases/wide_metal/, which make_cases.py there writes. For M1.e, M2.e, M4.e,
M5.e, M1.f, M3.f and TM2.bR, a space one grid step above the rule passes with a margin
of +0.005 µm and one a step below fails with −0.005 µm. A Metal1 line of exactly
0.30 µm at 0.18 µm from its neighbour passes and one of 0.305 µm fails. A run of
exactly 1 µm passes and one of 1.005 µm fails, also where the run is the wide
stretch of a straight edge. A notch of one polygon and two wide lines facing each
other are measured, TopMetal2 under IND is not wide, two cells and two layers
with unequal margins are taken in both orders, and the margin of a Metal2 pair
is compared with the hand figure. A missing, garbled or truncated GDS, a missing
cell, an empty cell, a slanted edge, a crash and a missing, garbled or empty
configuration fail. The six probe cells of the kit's deck must fail by their rule,
with the margin and the edges of the hand figure.

## Chopper switch on-resistance bench

The input chopper `chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u` has four
transmission gates. Each is an hv NMOS of 4 µm by 0.45 µm in two fingers beside
an hv PMOS of 8 µm by 0.4 µm in four fingers, switched by PH1 or PH2 and its
complement. The bench benches/tg_ron.sp measures all four switches, INP to
OUTP and INN to OUTN with PH1 asserted, INP to OUTN and INN to OUTP with PH2
asserted. One DC source sets the phases, with PH1 asserted at its first value
and PH2 at its second. Both inputs are held at the common mode VDD/2 + dcm, and
both outputs are forced 10 mV below and 10 mV above it, each through its own
ammeter. Each switch's resistance is the 20 mV step over the change of its
output current, so the junction leakage into the output drops out. The deck
prints `ron_inp_outp_kohm`, `ron_inn_outn_kohm`, `ron_inp_outn_kohm` and
`ron_inn_outp_kohm`, and the largest of them as `ron_kohm`. When the current of
any switch does not rise with the forced voltage, it fails with an error that
names the switch and prints no figure.

| Printed | Unit | Row | Limit | Conditions |
|---|---|---|---|---|
| `ron_kohm` | kΩ | `primitives:spec:chopper_ron` | at most 2.5 | every corner, at dcm = −0.5 V and +0.5 V |

The limit follows from the charge that the input capacitor misses in each half
period. The shortfall is about 4·R_on·Cin·f_chop, which gives the figures of
finding 6 of the design review, and with Cin = 7.66 pF (200 units of 38.3 fF)
and f_chop = 25 kHz a switch of 2.5 kΩ counts the input 0.19 % short, about a
fifth of the 1 % gain-error budget.

The deck also runs by hand from any folder, with the kit's .spiceinit and
PDK=ihp-sg13g2. It loads mos_tt, includes the cell's netlist from build/spice,
and defaults to the tt supply and dcm = +0.5 V. signoff drops the model and
netlist lines and appends each corner's supply and each row's dcm.

### Tests

The tests in tests/test_tg_ron.py compare all four switches at tt and both
common-mode ends with a 21-point DC sweep of bare kit devices of the same sizes
(tests/cases/tg_ron/bare_tg_sweep.sp), whose slope dV/dI must agree within 2 %.
A series resistor of 300 Ω on each switch in turn must raise that switch alone
by 0.3 kΩ and make it `ron_kohm`, and every ordered pair of switches with 400 Ω
and 200 Ω must give the larger one. Each switch is also put 1 % either side of
the limit, removed, given gates tied off (which must read above the limit or
fail) and given a current that falls with the forced voltage (which must fail
with the switch named). A missing, garbled, truncated or renamed netlist must
fail.

### Results

The run `signoff run signoff/primitives.toml --only spec` of 2026-12-25 gave
these figures on the cell extracted with wire resistance, in kΩ:

| Corner | dcm | INP-OUTP | INN-OUTN | INP-OUTN | INN-OUTP | `ron_kohm` |
|---|---|---|---|---|---|---|
| tt | −0.5 V | 0.630 | 0.626 | 0.621 | 0.616 | 0.630 |
| tt | +0.5 V | 0.879 | 0.876 | 0.871 | 0.867 | 0.879 |
| ss_hot | −0.5 V | 1.029 | 1.025 | 1.020 | 1.016 | 1.029 |
| ss_hot | +0.5 V | 1.545 | 1.540 | 1.534 | 1.528 | 1.545 |
| ff_cold | −0.5 V | 0.426 | 0.423 | 0.418 | 0.414 | 0.426 |
| ff_cold | +0.5 V | 0.486 | 0.483 | 0.480 | 0.477 | 0.486 |

On the schematic netlist every switch reads the same, and the bare devices give
the same figures:

| Run | Corner | VDD/2 − 0.5 V | VDD/2 + 0.5 V |
|---|---|---|---|
| `signoff sim signoff/primitives.toml tg_ron --schematic` | tt | 0.556 kΩ | 0.833 kΩ |
| the same | ss_hot | 0.955 kΩ | 1.481 kΩ |
| the same | ff_cold | 0.354 kΩ | 0.448 kΩ |
| bare_tg_sweep.sp with the corner's model section, temperature and supply | tt | 0.556 kΩ | 0.833 kΩ |
| the same | ss_hot | 0.955 kΩ | 1.481 kΩ |
| the same | ff_cold | 0.355 kΩ | 0.448 kΩ |

The input chopper is extracted with `parasitics = "rc"`, so the row holds the
contacts, vias and tracks of the drawn switch too. They add about 40 to 75 Ω,
and with them the INP-OUTP switch is the largest at every corner, 3 to 5 Ω
above the INN-OUTN switch and 9 to 17 Ω above the INN-OUTP switch.

A sweep of the bare devices over dcm from −0.5 V to +0.6 V, in steps of 0.1 V
and of 0.05 V above +0.3 V, showed the resistance rising from the lower end to
the upper end at all three corners, so the two ends bound the range. At ss_hot it
peaks close to the upper end, and falls to 1.460 kΩ at dcm = +0.55 V.

A square-law estimate confirms the size. At ss_hot and 2.0 V the NMOS is only
15 mV above its threshold (0.98 V with 2 V of source-body bias), so the PMOS
carries nearly all of the current. The model card gives the PMOS 7.22 nm of
oxide at ss (Cox = 4.78 fF/µm²) and a zero-field hole mobility of 184 cm²/Vs,
which is 120 cm²/Vs at 125 °C with the usual T^−1.5. With W/L = 20 and
Vsg − |Vt| = 2.0 − 0.99 = 1.01 V, g = µp·Cox·(W/L)·(Vsg − |Vt|) = 1.16 mS, or
0.86 kΩ. The model gives 1.57 kΩ for the PMOS alone, 1.8 times more, because the
estimate leaves out the loss of mobility to the vertical field. The thresholds
and the PMOS figure are from the operating point of the bare devices at ss_hot
and 2.0 V.

## Constants check

The device constants are rebuilt and checked in every `make check`, which runs
all characterisation decks again (7.6 s on 8 cores for `make fit`, run of
2026-12-25), fits them and checks the result with `make constants-check`
(scripts/constants_check.py) against sources that do not share our fit:

| Check | Limit |
|---|---|
| AVT of both MOS types against a scipy fit of the same samples | within 10 % |
| AVT, AR and AC against √2 times the per-device constant in the kit's mismatch files, read at test time | within 20 % |
| AID against AVT·gm/ID, with gm/ID of a nominal 2 µm × 2 µm device at the same bias (`characterisation/check_gm_id.cir`) | within 20 % |
| S_vg at 10 Hz of a 2 µm × 2 µm device against a common-source stage with a noiseless 10 MΩ load, its gate found in the same way for 10 nA and 1.65 V (`characterisation/check_flicker.cir`) | within 20 % |

A factor of √2 or 2 falls outside each of these. The kit's values are 9.90 and
6.36 mV·µm for AVT, 7.07 %·µm for AR and 1.41 %·µm for AC. The sign-off run
also compares the rebuilt constants file and sample tables with the committed
ones, which are what the unit tests read (`tests/cases/constants/`).

### Tests

The tests (tests/test_constants_check.py) run the check on the committed
constants, which pass, and on altered copies of its inputs. The limits of the
scipy and kit comparisons are tried 1 % inside and 1 % outside in both
directions, and a factor of √2 or 2 either way on AVT, AR or AC must fail. The
AID and flicker comparisons fail at a factor of 2 and of 0.5 and pass at 1.15. A
changed value in the kit's mismatch file makes the kit comparison fail, so the
kit is read at test time. A missing or changed kit file, garbled samples,
constants or figures, a zero spread and a missing scipy fail, and the scipy fit
gives the same result with its areas in either order.
