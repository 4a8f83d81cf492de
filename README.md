# ibaprim

ibaprim is a Rust library of typed layout primitives for the IHP SG13G2 process.
Each primitive is described once and writes its SPICE subcircuit, its GDS cell and
its LEF abstract from that description. GDS goes through the gds21 crate and LEF
through lef21 (version 3.0.0-pre.2 of both builds here), and the SPICE writer is
our own. Coordinates are integer nanometres on the 5 nm grid.

The first block built from these primitives will be `ccia`, a capacitively coupled
chopper instrumentation amplifier for microwatt sensor front ends, on
sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh.

This README covers the start. The reference is in doc/: the Primitives document
describes every cell with its ports and refusals, the Own checks document the
checks that the library runs beside the kit's DRC and LVS, the Device constants
document how the mismatch and 1/f constants are made and checked, and the Design
review document the faults found in the plan of the amplifier.

## Using the library from Rust

The crate is not published to a registry, so a program takes it by path beside its own
`Cargo.toml`:

```toml
[dependencies]
ibaprim = { path = "../ibaprim" }
```

Every cell starts from a parameter struct whose constructor checks the size and returns
an error that names the rule or PCell limit it breaks. The fields are private, so the
constructor is the only way to get one. A generator turns the parameters into a
`CellViews`, which holds the GDS cells, the ports, the subcircuit and the LEF macro,
and `write_views` writes the GDS, the SPICE subcircuit and the LEF into the subfolders
gds/, spice/ and lef/ of a folder. Sizes are integer nanometres. This program
(examples/pair_and_cap.rs) draws the 40/1 µm input pair in its ring and a 5 µm by 5 µm
cap_cmim:

```rust
use std::path::Path;

use ibaprim::device::{cmim, CmimParams, MosKind};
use ibaprim::prim::pair::{pair, PairParams};
use ibaprim::views::write_views;

fn main() -> Result<(), Box<dyn std::error::Error>> {
    let folder = std::env::args().nth(1).unwrap_or_else(|| "views".to_string());
    let input_pair = PairParams::from_sizes(MosKind::HvNmos, 5_000, 1_000, 8, "ABBA", 1, 500)?;
    let unit = CmimParams::new(5_000, 5_000)?;
    for cell in [pair(&input_pair)?, cmim(&unit)] {
        let paths = write_views(&cell, Path::new(&folder))?;
        println!("{} written to {}", cell.name(), paths.gds.display());
    }
    Ok(())
}
```

| Parameters | Constructor | Generator | Cell |
|---|---|---|---|
| `device::MosParams` | `new(kind, finger_width, length, fingers)` | `device::mos` | hv MOS with its tie |
| `device::CmimParams` | `new(width, length)` | `device::cmim` | cap_cmim |
| `device::RhighParams` | `new(width, length, bends)` | `device::rhigh` | rhigh with its tie |
| `prim::ring::RingGroupParams` | `new(device, count, ring_width)` | `prim::ring::ring_group` | a row of devices in a guard ring |
| `prim::pair::PairParams` | `new(a, b, pattern, dummies, ring_width)` or `from_sizes` | `prim::pair::pair` | interdigitated pair in its ring |
| `prim::ccpair::CcPairParams` | `new(a, b, pattern, dummies, ring_width)` or `from_sizes` | `prim::ccpair::ccpair` | common-centroid pair in its ring |
| `prim::mirror::MirrorParams` | `new(mirror, cascode, ratios, arrangement, dummies, ring_width)` or `from_sizes` | `prim::mirror::mirror` | cascoded mirror in its ring |
| `prim::caparray::CapArrayParams` | `new(unit, groups)` or `from_sizes(width, length, groups)` | `prim::caparray::caparray` | cap_cmim units in common centroid |
| `prim::ladder::LadderParams` | `new(segment, segments, taps, ring_width)` or `from_sizes` | `prim::ladder::ladder` | rhigh segments in series with taps, in a ring |
| `prim::chopper::ChopperParams` | `new(nmos, pmos, ring_width)` or `from_sizes` | `prim::chopper::chopper` | four transmission gates with their dummies, in two rings |

`cargo doc --no-deps --open` gives the reference of every public item. The cells
drawn from each constructor, their ports, their subcircuits and the sizes that
each constructor refuses are in the Primitives document, for example in its
sections Device cells, Guard rings and Refusals of the primitives.

A written subcircuit is simulated with the kit's models in ngspice. ngspice must
run with PDK=ihp-sg13g2 and PDK_ROOT set, from a folder that holds a copy of the
kit's .spiceinit (libs.tech/ngspice/.spiceinit), which sets the model search path and
loads the PSP models. The deck loads the hv MOS and capacitor sections of the kit
and includes the subcircuits:

```spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u.spice
.include spice/cmim_5x5.spice
Xpair da db g g s 0 ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u
Xunit c 0 cmim_5x5
```

`make example` builds the program, writes its views into build/example and runs
examples/pair_and_cap.cir there. The deck feeds the pair from a 1 µA tail with both
gates at 1.65 V and drives the unit capacitor at 1 MHz. It fails unless the two drain
currents are equal and each is half of the tail within 0.2 %, and unless the unit is
38.3 fF within 1 %, which is 1.5 fF/µm² over 25 µm² plus 0.04 fF/µm along its 20 µm
edge. In the run of 2026-12-25 each drain carried 500.38 nA, of which 0.38 nA leaves
through the body at a VDS of 2.4 V, and the unit gave 38.30 fF.

## Commands

`make` builds every view into build/ (gds/, spice/, lef/ and the comparison list).
Nothing under build/ is committed.

`make check` is the test command. It runs `cargo fmt --check` (120 columns, set
in rustfmt.toml), `cargo clippy --all-targets` with warnings as errors, `cargo
test` with the doc tests, `cargo doc` with warnings as errors, the example and
its deck, the comparison of every core cell with its PCell, the OpenROAD reading
of every LEF, the ring and dummy check, the centroid check, the LU.b
measurement, the wide-metal spacing check, the Python tests of the own checks,
the characterisation decks with the fit and its checks, prints the open items of
signoff/pending, and runs `signoff run signoff/primitives.toml` whole. It fails
when any of these fails. The own checks are described in the Own checks
document, one section each (for example its section Ring and dummy check).

CI runs `make check` through `.ci/run`, which installs what it uses. Two whole
runs of `.ci/run` on clean clones of 930bbfe, with an empty HOME and the package
installs included, passed on 2026-12-25:

| Cores | Whole run | DRC | LVS and extraction | Bench | Planted faults | pytest |
|---|---|---|---|---|---|---|
| all eight | 9 min 53 s | 117 s | 259 s | 11 s | 87 s | 2 min 49 s |
| two (`taskset -c 0,1`) | 15 min 29 s | 109 s | 366 s | 59 s | 254 s | 2 min 47 s |

The stage times are those that `signoff run signoff/primitives.toml` (60 cells)
printed in each run. LVS and extraction share Magic's extraction of each cell,
so signoff prints one time for both. In the eight-core run the netlists of the
two largest mirrors, 5.3 mm long, were the last to be written. Each planted fault
is built and run in a copy of its own. The LEF checks
took 11 s and 9 s, and the comparison of the rebuilt files 0 s and 2 s.

Parts of `make check` run alone, each after `make` has built the views (0.8 s). The times
are from runs of 2026-12-25 on 8 cores with the crate already built, and those
of the four layout checks are of the script alone:

| Target | Runs | Time |
|---|---|---|
| `make fmt-check` | `cargo fmt --check` | 0.2 s |
| `make clippy` | `cargo clippy --all-targets` with warnings as errors | 1.5 s after a change to one file |
| `make test-rust` | `cargo test`, unit and doc tests | 3.1 s (15 s with a cold build) |
| `make doc` | `cargo doc --no-deps` with warnings as errors | 1.4 s |
| `make example` | the example program and its deck in ngspice | 3.4 s |
| `make compare` | the comparison of every core cell with its PCell | 5.0 s |
| `make lef-read` | the OpenROAD reading of every built and committed LEF | 2.8 s |
| `make rings` | the ring and dummy check on every cell of the sign-off list | 40 s |
| `make centroid` | the centroid check on every group of data/centroid.toml | 13 s |
| `make latchup` | the LU.b measurement on every cell of the sign-off list | 1.0 s |
| `make wide-metal` | the wide-metal spacing check on every cell of the sign-off list | 1.3 s |
| `make test-python` | the pytest cases of the own checks and of the on-resistance bench | 3 min 44 s |
| `make fit` | every characterisation deck and the fit | 7.6 s |

`JOBS` sets how many characterisation decks run at once, and it defaults to the
number of cores (`make fit JOBS=2` took 18.3 s). `CARGO_TARGET_DIR` is honoured,
and the fault copies of the sign-off build in their own folders whatever it says.

`make constants` rewrites `data/constants.toml` and the sample tables under
`tests/cases/constants/` after a deck has changed. Both are committed, and the
Device constants document describes the decks and the fit in its sections
Mismatch decks, Noise decks and Fit.

## Sign-off

`signoff` is the project's sign-off command, and it is installed on the machine.
It runs the kit's DRC deck, LVS with Magic and Netgen, extraction and the LEF
checks on every cell listed in signoff/primitives.toml. Only a run whose last line
is SIGNOFF PASS is signed off. While an item of signoff/pending is open the run
ends in SIGNOFF OPEN, which is not a sign-off. For the primitive library that is
`primitives:spec:clock_gap`, the gap bench of the clock cell that is not built
yet. The list also holds the project's own rows, for example
`ibaprim:tool:wide_metal_drc`. The kit's DRC deck marks no space between two
wide lines, so our wide-metal check stands in for those rules, as the Own checks
document describes in its section Wide-metal spacing check.

Fifteen planted faults under tests/faults/ are applied to a copy by their
`[[fault]]` entries:

| Patch | What it breaks | Must fail |
|---|---|---|
| contact_moved.patch | one contact of hvn_w2u_l1u_ng2_core moves by 5 nm | `make compare`, on layer 6/0 |
| lef_macro_semicolon.patch | the LEF is written without the macro line correction | `make lef-read`, on a file that leaves no macro |
| plain_mos_models.patch | the hv MOS pair decks load mos_tt, so every pair is equal | `make fit`, on a spread of zero |
| per_device_sigma.patch | the fit takes the pair difference over √2, a per-device spread | `make constants-check`, on the comparison of AVT with the kit |
| ring_deleted.patch | the 40/1 µm NMOS pair is drawn without its substrate ring | `make rings`, on its channels outside a closed substrate ring |
| dummy_deleted.patch | every interdigitated pair has one dummy fewer at the right end of its row | `make rings`, on the rows with no dummy left there |
| ring_side_deleted.patch | the smallest n-well ring cell is drawn without the top side of its ring | `make rings`, on its Activ open at the top side |
| ccpair_shared_side_deleted.patch | every common-centroid pair is drawn with one ring around both rows, without the shared side | `make rings`, on the 16/2 µm pair's shared side missing between rows 1 and 2 |
| ladder_ring_side_deleted.patch | the sense ladder is drawn without the top side of its ring | `make rings`, on its Activ open at the top side |
| finger_moved.patch | the first device finger of the bottom row of every common-centroid pair is drawn 10 nm to the right | `make centroid`, on the 16/2 µm pair's offset of 1.25 nm in x (10 nm over 8 fingers) |
| mirror_finger_moved.patch | the first device finger of the mirror row of every mirror is drawn 10 nm to the right | `make centroid`, on the plan NMOS mirror's offset of 0.5 nm in x (10 nm over 20 fingers of OUT1) |
| cap_unit_moved.patch | the first unit of a group in every capacitor array is drawn 10 nm to the right | `make centroid`, on the small array's offset of 2.5 nm in x (10 nm over 4 units) |
| public_fields.patch | MosParams gets public fields | `cargo test --doc`, on the compile_fail example of its struct literal, which then compiles |
| chopper_pmos_narrow.patch | every chopper switch draws and lists the PMOS of each TG with one finger | `spec:chopper_ron`, on the input chopper's 5.14 kΩ at ss_hot and VDD/2 + 0.5 V |
| chopper_cross_pmos_narrow.patch | the PH2 switches of every chopper draw and list their PMOS with one finger | `spec:chopper_ron`, on the input chopper's INP-OUTN switch at 5.13 kΩ at ss_hot and VDD/2 + 0.5 V |

The bench behind `primitives:spec:chopper_ron` and its figures at each corner are
described in the Own checks document, section Chopper switch on-resistance bench.

## Tools

The machine must provide these, on PATH or at the paths given:

| Tool | Used for |
|---|---|
| Rust and cargo, with rustfmt and clippy | the library, its tests, its documentation, the example and the view writer |
| KLayout 0.30 with Python | the PCell comparison (`klayout -zz`), and its module in python3 for the LEF reading, the ring and dummy check, the centroid check, the LU.b measurement and the wide-metal spacing check |
| OpenROAD, with OpenROAD-flow-scripts in $FLOW_HOME | `read_lef` of every LEF, after platforms/ihp-sg13g2/lef/sg13g2_tech.lef |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | PCells, DRC deck, models |
| signoff | DRC, LVS, extraction, LEF and lock checks |
| Magic and Netgen | called by signoff for LVS and extraction |
| ngspice 45 | the characterisation decks and the example deck (run with PDK=ihp-sg13g2) |
| Python 3 with pytest, NumPy and scipy | the tests of the own checks, the LU.b search and the scipy fit (`python3 -m pip install pytest numpy scipy`) |
| GNU make and patch | the commands above and the planted faults |
