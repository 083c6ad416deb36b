# Extraction: each capacitance counted once

Every figure of the project (Liberty, datasheets, gates/slice/macro benches, the comparison with the
reference blocks, the kit's cells beside ours) stands on one extraction: `scripts/magic/extract.tcl`,
called through `verify.magic_extract(gds, cell, workdir, mode)`.

| mode | what | used for |
|---|---|---|
| `lvs` | devices only, hierarchical (`ext2spice lvs`) | netgen LVS, device rules, short check |
| `c` | devices and every capacitance, from a flat copy (`ext2spice hierarchy off`) | DC leakage of the big blocks; the reference of the capacitance checks |
| `rc` | `c` with the resistor network of `extract do resistance` grafted in (`verify/parasitics.py`) | every transient bench and the Liberty |

## Why the graft

Magic 8.3 (8.3.629 here) counts every coupling capacitor twice in its resistance extraction: extresist
adds each coupling capacitor to the substrate capacitance of both of its nets, and ext2spice still
writes the coupling capacitor (Magic issue 550). Nets that extresist renames (`a_145_93#` becomes
`a_145_93.t0`, `.t1`) lose their coupling capacitors instead. The old recipe (`ext2sim` + `extresist all`
+ `ext2spice extresist on`) and the newer `extract do resistance` give the same netlist.

The rc netlist is therefore put together from two flat extractions of the same GDS:

- devices and resistors from the extresist netlist;
- every capacitor from the C netlist, once: a capacitor to the substrate node is spread over the net's
  resistor subnodes in the proportions extresist gave its own grounded capacitors (Magic's placement
  along the wire; only the total changes), a coupling capacitor sits between the nets' main nodes,
  where ext2spice writes its own.

`python -m itsy_slice.capcheck` writes `reports/parasitics.json`: for every row cell, sleep cell,
slice, compared kit cell and the 8-bit macro (39 cells, 526 nets), each net's total capacitance
(substrate plus coupling, summed over its subnodes) in the rc netlist against an independent C-only
run. Measured: 0 % on every net. Magic's extresist netlist as it is: 27-268 % too much on the worst
net of each cell but the tap cell, which has no coupling (nand2_1 net Y: 0.126 fF to substrate + 0.422 fF coupling in the C netlist, 0.548 fF
to substrate + 0.416 fF coupling in the extresist netlist). `tests/test_parasitics.py` runs the same
check in CI; planted: the extresist netlist as it is fails, a dropped coupling capacitor fails.

`tests/test_extract_caps.py` checks the C extraction itself against hand formulas from the
coefficients of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (style `ngspice()`): a met1 line over
substrate, two met1 lines at 0.14 and 0.42 um, a met2 line crossing and one lying along a met1 line.
Every capacitor agrees within 0.002 % (limit 5 %). The sidewall is not halved in 8.3.629 (the
regression of Magic issue 557 came with 8.3.679).

## Does the resistance matter?

Yes, for row cells: measured on the paper's bench (tt, 1.80 V, 25 C, inv_1 driver fed by a 20 ps
source edge, one inv_1 load; worst delay and mean switching energy over all transitions):

| cell | delay, extresist as is | rc (each C once) | C only | Esw, extresist as is | rc | C only |
|---|---|---|---|---|---|---|
| inv_1 | 39.8 ps | 37.5 ps (-6 %) | 34.7 ps (-7.4 %) | 6.72 fJ | 6.37 fJ (-5 %) | 6.20 fJ (-2.7 %) |
| nand2_1 | 62.3 ps | 57.6 ps (-8 %) | 53.7 ps (-6.7 %) | 4.73 fJ | 4.39 fJ (-7 %) | 4.22 fJ (-3.9 %) |
| xor2_1 | 187.5 ps | 174.4 ps (-7 %) | 163.4 ps (-6.3 %) | 12.39 fJ | 11.49 fJ (-7 %) | 11.30 fJ (-1.7 %) |
| sdpl_or2_1 | 162.3 ps | 148.6 ps (-8 %) | 139.0 ps (-6.4 %) | 9.22 fJ | 8.88 fJ (-4 %) | 8.72 fJ (-1.8 %) |
| sdpl_inhibit_tg_1 | 98.0 ps | 86.6 ps (-12 %) | 81.7 ps (-5.7 %) | 6.22 fJ | 5.96 fJ (-4 %) | 5.70 fJ (-4.4 %) |

The contact and li1 resistance in series with the devices costs 6-7 % of delay, so transients keep the
R network everywhere; only DC leakage runs on the C netlist (a DC point cannot resolve pA through the
network's milliohm resistors, docs/comparison.md).

## Flat, not hierarchical

`c` and `rc` extract a flat copy (Magic `flatten`, under the cell's own name): extresist is not reliable
on hierarchy, and some Magic versions move substrate capacitance between nets in hierarchical output
(`ext2spice lvs` turns hierarchy on). The slice is drawn as one cell, so it has nothing to flatten. The
8-bit macro extracted as placed (slices extracted one by one, `KEEP_HIERARCHY=1`, test only) agrees
with the flat copy on every named signal net within 2 %, but gives VPWR 4.6 % and VGND 7 % more
(VPWR-VGND 53.6 fF against 48.0 fF): the flat copy sees the abutting slices' shared geometry once.
`tests/test_parasitics.py` checks both.
