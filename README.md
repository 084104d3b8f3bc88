# nicecap

SKY130 analog layout primitives, and the companding switched-capacitor lossy accumulator
built from them, for a sensor-interface front end that runs from 1.62 V. The specification
is locked in `signoff/*.limits.toml`.

Built so far: the guard ring and the transmission-gate switch, laid out by the library's own
Python (no kit cell is instanced or copied) and drawn in xschem. The switch comes with its
bodies on the rails (`tgate`) or tied to its driven side (`tgate_tied`, the signed-off
`tgate_io`, 14/35 um, which meets its rows at every corner; datasheet in `doc/tgate.md`). In
sign-off both switches pass DRC, LVS and extraction; the guard rings pass DRC and extraction,
and their LVS stays open because signoff refuses a cell with no device (a `tool:` row, with a
stand-in check, `nicecap/wirecheck.py`). The common-centroid differential pair (`diffpair`,
signed off as a pfet pair of 120/0.5 um a side, the comparators' input pair, and an
nfet pair of 60/1 um; datasheet in `doc/diffpair.md`) meets its offset rows, and the
wide-swing cascode current mirror (`mirror`, signed off as a 1:1 nmos and a 1:2 pmos mirror;
datasheet in `doc/mirror.md`) its ratio, output-resistance and mismatch rows. The binary
unit-capacitor array (`caparray`, the block's 4-bit array of 22 um MIM units and a 6-bit one
of 18 um; datasheet in `doc/caparray.md`) meets its ratio rows. The accumulator's two-stage
op-amp (`xschem/opamp.sch`, laid out by `nicecap/blocks/opamp.py`, datasheet in
`doc/opamp.md`) passes DRC, LVS and extraction and meets its rows on the extracted netlist at
every corner and over the samples. The control logic's own gates (`inv1`, `inv4`, `nand2`,
`nor2` and the reset flip-flop `dffr`, drawn by `nicecap/blocks/gates.py` from their schematics
on one cell height so that they abut; datasheet in `doc/gates.md`) pass DRC, LVS and
extraction as cells of `signoff/cacc.toml` and their truth-table bench at every corner.
The two dynamic comparators at V_hi and V_lo with their look-ahead networks (`comparator`,
`lookahead_hi` and `lookahead_lo`, drawn by `nicecap/blocks/comparator.py` and
`nicecap/blocks/lookahead.py`; datasheet in `doc/comparator.md`) pass DRC, LVS and extraction
and meet the four comparator rows on the extracted netlists at every corner and over the
samples.
Everything not yet built or not yet met is listed, with its reason, in `signoff/pending`.

Two model sets: signoff simulates with the kit's combined models, and the users named the
kit's classic ngspice library, `sky130.lib.spice`, for their rows. Every row must hold under
both. The primitives are sized for the worse of the two, and each datasheet gives both. A
row missed under the classic library stands in `signoff/pending` as `classic:CONFIG:ROW`.

## The commands

    make          # builds every layout and netlist from source into build/, then signs off
    make test     # the tests, the build, and `signoff run` on every configuration;
                  # fails when signoff fails, and prints signoff/pending
    make check-intent   # builds the signed-off cells, then checks that every gate is
                        # inside a closed tap ring of its type, that every row of
                        # matched devices ends in a dummy gate at both ends, and that
                        # every MIM array has a full ring of equal dummy units; a lone
                        # MIM unit is named in a note, and so is each logic gate, which
                        # the ring rule leaves out (nicecap/intent.py, doc/intent.md)

Outside CI, after `signoff run` (or `signoff sim`) has assembled a bench's decks:

    python -m nicecap.classic signoff/primitives.toml tgate --samples 40

runs that bench under the classic library at every corner of the configuration (each with
the R and C corner it names) and over 40 tt_mm samples (seeds 1 to 40), one ngspice thread
a run, spread over the cores (`--jobs`). It prints each run's figures and CPU time and each
sample row's statistic, and writes `build/classic/NAME/BENCH/table.md` and `values.csv`
for the datasheets. It judges nothing; a missing deck or cell netlist, a missing library
section, an ngspice error or a figure that a row reads and the bench did not print fails it.

`make build` (with `-j`) builds only: `build/mag/CELL.mag` from Python through Magic, and
`build/spice/CELL.spice` from `xschem/CELL.sch` through xschem. When xschem fails, make
prints the end of its log (`build/spice/CELL.xschem.log`). CI is `bash .ci/run`.

## What it needs

- `signoff`, the sign-off command on this machine: it runs the kit's DRC, LVS with netgen,
  extraction, the benches and the faults, against the locked limits. Its last line is the
  verdict, and only a last line of `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that
  all that failed is on the pending list, which is not a sign-off).
- Magic 8.3, xschem 3.4, netgen, ngspice and KLayout on PATH; the sky130A kit in `$PDK_ROOT`
  (`$PDK` defaults to sky130A); `$PYTHON_EXE` a Python with the klayout module; Python 3.11
  with pytest and the klayout module for the tests.
- xschem wants `$HOME/.xschem` to exist (the Makefile and CI make it).

## Drawing one primitive

From the command line, with the parameter names of the primitive's xschem symbol:

    python -m nicecap build tgate wn_um=2 wp_um=4 l_um=0.15 fingers=2 --name my_tgate
    python -m nicecap build guardring kind=ntap inner_w_um=6 inner_h_um=4 ring_um=0.5

This writes `build/mag/NAME.mag`, the GDS that Magic makes of it (`build/mag/NAME.gds`) and
the Tcl that drew it (`build/mag/NAME.tcl`). A bad parameter (a width under the kit minimum,
fingers of zero or less, a value that is not a number or not on the 5 nm grid, an unknown
name) is refused with a message naming it, and nothing is written.
`python -m nicecap sch xschem/tgate_io.sch` draws the instance that an instance schematic
places, with the sizes written on its symbol. A block schematic (`xschem/opamp.sch`, or a gate's,
such as `xschem/dffr.sch`) draws its block from `nicecap/blocks/`, which reads every device's size from the schematic and refuses a
schematic it cannot draw, naming the device.

From Python:

    from nicecap.primitives import tgate
    from nicecap.magic import build
    build(tgate.draw("my_tgate", wn_um="2", wp_um="4", fingers="2"), "build/mag")

| primitive | parameters | ports |
|---|---|---|
| `guardring` | kind (ptap, ntap), inner_w_um, inner_h_um, ring_um | tap |
| `tgate` | wn_um, wp_um (total widths), l_um, fingers | a b en enb vdd vss |
| `tgate_tied` | as `tgate`; both bodies on a, the nfet in deep n-well | a b en enb vss |
| `diffpair` | kind (nfet, pfet; set by the symbol `diffpair_nfet` or `diffpair_pfet`), w_um (a side), l_um, fingers (a side, a multiple of 4), rows (1, 2) | d1 d2 g1 g2 s b |
| `caparray` | bits (2 to 6; set by the symbol `caparray4` or `caparray6`), unit_um | top b0 ... b(bits-1) vss |
| `mirror` | kind (nmos, pmos; set by the symbol `mirror_nmos` or `mirror_pmos`), w_um, l_um (a mirror finger), wc_um, lc_um (a cascode finger), units (fingers of M1, even), k (ratio) | iin iout vcas, and vss (nmos) or vdd (pmos) |

## Layout

    nicecap/      geometry (integer nm, 5 nm grid), rules (the kit's numbers with their rule
                  names), magic (Tcl writer and batch run), mos (MOS rows), route (straps and
                  vias), primitives/ (one module each), blocks/ (the op-amp, placed and routed
                  from primitives and MOS rows; the logic gates, MOS rows on a common frame
                  with a small channel router), wirecheck (guard-ring stand-in check),
                  intent (layout rules on the GDS in KLayout: every gate in a closed tap ring,
                  dummy gates at both ends of a row of matched devices, a full ring of
                  dummy units around a MIM array)
    xschem/       xschemrc over the kit's, primitive schematics and symbols, instance schematics
    nicecap/model.py, peak.py
                  the reference model of the companding accumulator (python -m nicecap.model
                  --input u.csv writes n, u, g, bo, w, xhat, x a cycle) and the bang-bang
                  peak metric
    benches/      ngspice decks that signoff runs on the extracted cells
    signoff/      NAME.toml, the locked NAME.limits.toml copies, pending; crossings/ holds
                  the corner crossings, run outside CI
    tests/        pytest; tests/cases/ the project's own inputs, tests/faults/ planted bugs
    doc/          the design review table (design_review.rst), the datasheets and their
                  plot generators, the decision-rule study and its generator
