# ibaprim

ibaprim is a Rust library of typed layout primitives for the IHP SG13G2 process.
Each primitive is described once and writes its SPICE subcircuit, its GDS cell and
its LEF abstract from that description. GDS goes through the gds21 crate and LEF
through lef21 (version 3.0.0-pre.2 of both builds here), and the SPICE writer is
our own. Coordinates are integer nanometres on the 5 nm grid.

The first block built from these primitives will be `ccia`, a capacitively coupled
chopper instrumentation amplifier for microwatt sensor front ends, on
sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh.

## Device cells

Each device has two cells. The core cell (`<name>_core`) is the bare device and
draws exactly what the SG13_dev PCell draws for the same parameters. The top cell
places the core and adds the straps, the tie and a label on metal for every port.

| Cell | Device | Size | Ports | Tie |
|---|---|---|---|---|
| hvn_w2u_l1u_ng2 | sg13_hv_nmos | W 2 µm, L 1 µm, 2 fingers | D G S B | ptap row under the source strap |
| hvn_w40u_l1u_ng8 | sg13_hv_nmos | W 40 µm, L 1 µm, 8 fingers | D G S B | ptap row under the source strap |
| hvp_w2u_l1u_ng2 | sg13_hv_pmos | W 2 µm, L 1 µm, 2 fingers | D G S B | ntap row in the extended NWell |
| hvp_w80u_l1u_ng16 | sg13_hv_pmos | W 80 µm, L 1 µm, 16 fingers | D G S B | ntap row in the extended NWell |
| cmim_5x5 | cap_cmim | 5 µm × 5 µm | PLUS MINUS | none |
| cmim_10x10 | cap_cmim | 10 µm × 10 µm | PLUS MINUS | none |

W is the total width. In the MOS top cells the gate bar runs above the fingers and
is contacted at its left end (G), the drains go up to a Metal1 strap (D) and the
sources down to another (S). PLUS of a cap_cmim is its TopMetal1 plate and MINUS
its Metal5 plate.

The parameter constructors refuse a finger width below 0.30 µm or above 10 µm, a
hv NMOS length below 0.45 µm, a hv PMOS length below 0.40 µm, a length above
10 µm, zero fingers, a size off the 5 nm grid, a finger width under 0.3 µm that is
no multiple of 10 nm, a cap_cmim side below 1.14 µm and a cap_cmim area above
the 5625 µm² of MIM.g. The 10 nm rule never decides for the hv devices, whose
minimum is 0.30 µm, but it has its own error because the PCell draws a finger
without contacts there.

## Commands

`make` builds every view into build/ (gds/, spice/, lef/ and the comparison list).
Nothing under build/ is committed.

`make check` is the test command. It runs `cargo test`, the comparison of every
core cell with its PCell and the tests of that comparison, prints the open items
of signoff/pending, and runs `signoff run signoff/primitives.toml` whole. It fails
when any of these fails. CI runs it through `.ci/run`, which installs what it uses.

`make compare` alone draws each PCell in KLayout and prints, for each layer, our
area, the PCell's area and the area of their XOR in µm².

## Sign-off

`signoff` is the project's sign-off command, and it is installed on the machine.
It runs the kit's DRC deck, LVS with Magic and Netgen, extraction and the LEF
checks on every cell listed in signoff/primitives.toml. Only a run whose last line
is SIGNOFF PASS is signed off. While an item of signoff/pending is open the run
ends in SIGNOFF OPEN, which is not a sign-off. For the primitive library that is
`primitives:spec:clock_gap`, the gap bench of the clock cell that is not built
yet.

A whole `signoff run signoff/primitives.toml` over the six device cells took
10 s on 8 cores here (run of 2026-12-25). DRC took 4 s of it, LVS, extraction and
the LEF checks under 1 s each, and the planted contact fault 6 s, so each device
cell costs well under 1 s. A clean clone took 90 s through `.ci/run`, most of it
the cargo build and the 57 s of comparison tests.

The planted fault in tests/faults/contact_moved.patch moves one contact of
hvn_w2u_l1u_ng2_core by 5 nm. The `[[fault]]` entry applies it to a copy, rebuilds
the views and expects `make compare` to fail on layer 6/0.

## Tools

The machine must provide these, on PATH or at the paths given:

| Tool | Used for |
|---|---|
| Rust and cargo | the library, its tests and the view writer |
| KLayout 0.30 with Python | the PCell comparison (`klayout -zz`) |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | PCells, DRC deck, models |
| signoff | DRC, LVS, extraction, LEF and lock checks |
| Magic and Netgen | called by signoff for LVS and extraction |
| Python 3 with pytest | the tests of the comparison |
| GNU make and patch | the commands above and the planted faults |
