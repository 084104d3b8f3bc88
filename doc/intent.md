# Layout rule script

`nicecap/intent.py` reads the GDS that Magic writes of each signed-off cell and checks
three rules of the design's intent that the kit's DRC and LVS do not see. `make
check-intent` runs it on every built cell; it prints one line per violation and fails the
build on any. KLayout's Python (`klayout.db`) does the geometry.

| rule | what it checks | fault that it catches |
|---|---|---|
| guard ring | every gate lies in the hole of a closed tap ring of its type: a p-tap ring for an nfet, an n-tap ring in n-well for a pfet, and for an nfet in a p-well over deep n-well, a p-tap ring inside that deep n-well | `guard_ring_missing` |
| dummy gates | every diffusion row that holds two or more matched devices ends in a dummy gate at both ends | |
| dummy units | every array of MIM units is a full grid of units of one size, three or more rows and columns, so that its outer ring can be dummies | `dummy_missing` |

## Scope

The rules hold every cell that the script is given, with one exception. The logic gates
(`inv1`, `inv4`, `nand2`, `nor2` and `dffr`, listed once as `CELLS` in
`nicecap/blocks/gates.py`) are tapped by a p-tap strip under the vss rail and an n-tap strip
under the vdd rail, as digital cells are, and carry no guard rings. The guard-ring rule is not
applied to them. For each such cell the script prints a note line instead of a silent pass:

    intent dffr: guard ring: note: not applied to a logic cell, tapped by its strips under the rails

The exception is by exact cell name, so a copy of a gate under any other name, and every
analog cell, is still held to the ring rule (`tests/test_gates.py`). The distance from each
diffusion to its tap contact is held by the kit's latch-up rules LU.2 and LU.3 (under 15 um),
and an n-well without an n-tap by nwell.4, all of which Magic checks in signoff's DRC of every
cell. The dummy-gate and dummy-unit rules
still apply to the logic cells. They pass, because every gate's devices have their own
diffusion, apart from the fingers of one inverter, which are one device.

## Devices

A device is a gate with its source and drain nets, extracted flat from diffusion, poly and
the stack from local interconnect up to metal3. A dummy is a device whose source and drain
are one net. Devices with the same gate net and the same pair of source and drain nets are
one matched device.

## Limits

These are known blind spots of the script. None of them is covered by another check yet.

- Connectivity stops at metal3. Nets joined only through metal4 or above stay apart, so a
  dummy tied off in metal4 reads as a device, and two fingers joined in metal4 read as two
  devices.
- A dummy gate whose poly floats passes. The rule looks at the dummy's source and drain only,
  not at where its gate goes.
- The dummy units are judged by geometry. That each ring unit is tied off (top plate to
  bottom plate, bottom plate to vss) is not checked.
- The width of each finger is not checked. LVS merges parallel fingers and compares their
  total width only.
