# Block: SDPL-aware synthesis and OpenROAD P&R of the row cells (issue 9)

Driver: `src/itsy_slice/block.py` (`PYTHONPATH=src python -m itsy_slice.block all`, or one step:
`synth`, `netlist`, `pnr`, `merge`, `drc`, `lvs`, `lvs-fault`, `sta`, `liberty`). Scripts in `flows/block/`.
Repair pass: `src/itsy_slice/synth_repair.py`. Test: `tests/test_block.py`. Results: `build/block/results/*.json`.

## Status (2026-12-16)

| part | state |
|---|---|
| synthesis + repair of rtl/rca.v and rtl/cmp.v (N=8), both mappings | **works**; checker clean after repair; iverilog matches the RTL |
| block netlist (every logic cell, kit tie + buffer), invariant with inputs declared CMOS-driven | **works**, 0 violations; planted SDPL rewiring caught |
| OpenROAD P&R of the block | **blocked by the cell library**: `DRT-0073 No access point` on 5-7 input pins (below) |
| merge, Magic DRC, KLayout DRC, netgen LVS + planted fault, STA | scripts work (run on a subset block, below); on the real block they wait for P&R |
| Liberty | committed files not there yet: provisional **tt** built (build/block/liberty_provisional, from the cells as built before the 04:15 resize); provisional **ss** failed for two cells (below) |

## Synthesis approach

Yosys script `flows/block/synth.tcl` (env driven), two mappings:

* `techmap` (default, needs no Liberty): `synth -flatten`, then `abc -g AND,OR,XOR,ANDNOT,ORNOT`.
  NAND/NOR are left out so ABC builds the logic from functions the SDPL gates have; then
  `flows/block/sdpl_techmap.v` maps `$_AND_`→`sdpl_and2_1`, `$_OR_`→`sdpl_or2_1`,
  `$_ANDNOT_` (A&!B)→`sdpl_inhibit_pull_1` (A=B, B=A), `$_ORNOT_` (A|!B)→`sdpl_dual_pull_1`;
  XOR→`xor2_1`, NOT→`inv_1`. Pull forms: same function as TG, smaller (10.01 vs 11.26 um²).
* `liberty`: `abc -liberty <our Liberty>` with `-dont_use itsy_sc__nand2_1 itsy_sc__nor2_1`, so ABC covers
  AND/OR logic with SDPL gates, including the 3-input ones. ABC's library reader needs a buffer
  gate ("cannot detect the buffer gate", then `ABC failed with status B`); ours has none, so the kit
  Liberty is read too with every kit cell except `sky130_fd_sc_hd__buf_1` dont_use (ABC used none).

Both: `hilomap` onto the kit `conb_1`, `insbuf` with the kit `buf_2` for port feed-throughs (none occurred).

Repair (`synth_repair.py`, on Yosys `write_json`; Verilog written back by Yosys). For each source-connected
input whose driver is an SDPL output, a primary input not declared CMOS-driven, or a constant:
1. **swap**: `sdpl_and2`/`sdpl_or2` whose other input has a CMOS driver: swap the two nets;
2. **remap**: inhibit `!A&B` → `sdpl_and2(A=B, B=!A)`, dual `!A|B` → `sdpl_or2(A=B, B=!A)` when A has a
   CMOS driver; `!A` from a CMOS inverter (an existing one is reused);
3. **buffer**: otherwise the net gets two `itsy_sc__inv_1` in series (or `--buffer kit_buf`:
   `sky130_fd_sc_hd__buf_1`), shared by every offending load of that net.
The invariant checker then runs on the written Verilog and must report nothing. Primary inputs are
*not* declared CMOS-driven during synthesis, so inputs feeding source-connected pins are repaired too.

Results (`python -m itsy_slice.block synth --map techmap|liberty`; 261/262 vectors = 5/6 corner
vectors + 256 seeded random, iverilog on our cell models against the RTL):

| design | map | cells | SDPL cells | violations before (PI / SDPL-driver) | repaired (swap/remap/buffer) | after | RTL match |
|---|---|---|---|---|---|---|---|
| rca N=8 | techmap | 72 | 24 (and2 16, or2 8) | 16 (8 / 8) | 0 / 0 / 16 (+32 inv_1) | 0 | 261/261 |
| cmp N=8 | techmap | 120 | 41 (and2 16, dual_pull 15, inhibit_pull 6, or2 4) | 41 (16 / 25) | 0 / 1 / 40 (+77 inv_1) | 0 | 262/262 |
| rca N=8 | liberty (prov. tt) | 76 | 28 (7 kinds incl. andp3, orn3, orp3) | 13 (4 / 9) | 0 / 0 / 13 (+24 inv_1) | 0 | 261/261 |
| cmp N=8 | liberty (prov. tt) | 89 | 30 (7 kinds incl. andn3, andp3, orn3, orp3) | 30 (13 / 17) | 0 / 0 / 30 (+54 inv_1) | 0 | 262/262 |

`rtl/cmp.v` is the second design: an 8-bit unsigned magnitude comparator (gt, eq, lt). Swap and remap
rarely apply in these netlists (both inputs of most SDPL gates are SDPL- or input-driven); the test case
`tests/cases/block/repair_cases.v` has one load per kind and checks all 16 input vectors before/after.
Wall time: Yosys 1-3 s per design; the first run parses the kit Liberty for its roles (~9 s CPU),
cached in build/block/kit_roles.json.

## Block

`flows/block/itsy_block.v` = the repaired rca (techmap) + `flows/block/sampler.v` (hand-written: every
other logic cell, TG and Pull forms, 3-input SDPL gates, inv_2, kit `conb_1` tie on two source inputs,
kit `buf_1` between an SDPL output and an SDPL source input). Flattened by Yosys: 90 instances,
35 SDPL, all 15 logic cells, kit buf_1 ×1, conb_1 ×1; invariant checker with a, b, ci, x declared
CMOS-driven: 0 violations. Planted fault (sdpl_and2 `u_smp_u_y4.B` rewired onto the output of
`sdpl_inhibit_tg_1 u_smp_u_y0`): exactly one `sdpl-driver` violation.

P&R (`flows/block/pnr.tcl`, OpenROAD 26Q2): kit tech LEF + ORFS merged kit cell LEF + our LEF, unithd rows,
`tapcell -distance 14 -tapcell_master itsy_sc__tap_1`, met1 follow-pin rails + met4 straps, our
`fill_2`/`fill_1` as fillers, met1-met4 signal routing, OpenRCX SPEF, `write_verilog -include_pwr_gnd`
for LVS. 2 threads.

### Blocker 1: input pins DRT cannot reach (cell library)

`detailed_route` stops with `DRT-0073 No access point`. With the LEF in the working tree at 04:15
(another engineer's uncommitted resize of the cells) it names `xor2_1.A`, `sdpl_or2_1.B`,
`sdpl_inhibit_tg_1.A`, `sdpl_dual_tg_1.B`, `sdpl_orp3_1.B`; with the committed LEF also `nand2_1.A` and
`sdpl_inhibit_pull_1.B`. These pins are small li1 pads; the cells' own met1 (in-cell wiring, LEF OBS)
sits so close that no mcon + met1 landing pad (0.29 x 0.23) fits 0.14 um (met1.2) away. Best pad found
over every mcon position inside the pin (working-tree LEF geometry):

| pin | li1 pin | nearest cell met1 | best spacing |
|---|---|---|---|
| sdpl_dual_tg_1.B | 3.075-3.885 x 0.695-0.865 | 3.015-3.305 x 0.385-0.675 | 0.060 |
| sdpl_inhibit_tg_1.A | 1.205-2.225 x 1.465-1.635 | 1.995-2.285 x 1.310-1.385 | 0.050 |
| sdpl_orp3_1.B | 1.645-1.975 x 1.075-1.245 | 1.430-2.425 x 0.965-1.010 | 0.035 |
| xor2_1.A | 1.315-1.485 x 0.445-1.245 | 1.255-1.545 x 0.385-0.675 | 0.080 |
| sdpl_or2_1.B | 2.695-2.865 x 0.575-1.425 | 2.975-3.265 x 0.385-0.675 | 0.149 (DRT still finds none) |

(Committed LEF: nand2_1.A 0.110 from 0.435-0.725 x 1.385-1.460.)

Checks done: other met1/met2 track grids (site-aligned 0.46, row-invariant 0.34), no met4 straps, li1 as a
routing layer: same failures. Diagnosis only (scratch copy of the LEF in build/, not a fix): with every
met1 OBS removed DRT routes the block with 0 violations. Fix belongs in the cells (pins with room for a
landing pad, or in-cell wiring kept off met1 near pins) plus a pin-access check in the cell sign-off.

### Blocker 2: rows stacked N under FS (cell library; KLayout lydrc)

Found on the subset block below; the cell sign-off abuts cells only side by side:
* `lydrc:n/psdm.8` ×6 at every tap: the cell above (FS) draws psdm 0.19 um past its edge, over
  `itsy_sc__tap_1`'s n-tap diffusion, which stops 0.135 um from the row edge (kit tapvpwrvgnd_1: 0.32 um,
  nsdm 0.19 um). E.g. tap at (19.32, 5.44) N under sdpl_orn3_1 FS: box (19.465, 7.970)-(19.635, 8.025).
* `lydrc:hvtp.3` ×3 (in one placement): `inv_1` N under `sdpl_andp3_1` FS, box (10.597, 8.045)-(11.023, 8.160):
  hvtp ends at the inv_1 edge, 0.115 um above its pfet gate (0.18 needed); clean as a lone row.
Magic drc(full) finds nothing there.

## Flow check on a subset block (scratch, not the deliverable)

To test the steps after P&R, `build/block/devsubset/run3.py` runs them on a 12-instance netlist of
cells whose pins DRT reaches (nor2, inv_1, inv_2, sdpl_and2, dual_pull, andn3, orn3, andp3 + kit conb_1,
buf_1), utilisation 20 %, provisional tt Liberty:

| step | result | wall |
|---|---|---|
| P&R | DRT 0 violations, 139 instances with taps/fillers | 5.4 s (7.2 s CPU) |
| merge (def2stream) | "All LEF cells have matching GDS", no warning | 2.1 s |
| Magic drc(full) | 0 | 7.5 s (parallel with KLayout) |
| KLayout mr + lydrc (FEOL on) | 9: lydrc n/psdm.8 ×6, hvtp.3 ×3 (blocker 2) | |
| LVS (flat Magic, netgen, our CDL + kit spice) | Circuits match uniquely (54 devices) | 1.0 s |
| planted LVS fault (one pin rewired via Yosys JSON) | caught ("failed pin matching") | 0.6 s |
| STA tt (provisional Liberty + kit tt, OpenRCX SPEF) | x[0] → y[2], 1.358 ns | 0.5 s |

Whole subset run 21 s CPU. STA ss: no ss Liberty of our cells yet (committed one absent; the provisional
ss run failed: `sdpl_andn3_1` and `sdpl_orp3_1` at ss settle at 1.562/1.561 V of 1.60 V, outside the NLDM
characteriser's 1 % settling check; left to the Liberty owner, not loosened here).

## Test (`tests/test_block.py`, xdist group "block")

Now (provisional tt Liberty present): 7 pass (repair each kind + function, unknown cell rejected, synthesis of both designs, liberty mapping, block netlist,
planted invariant fault), 5 error at P&R (blocker 1). Without any Liberty of our cells (CI today) the liberty-mapping
test fails too. 15 s CPU, 10.5 s wall for the part that runs; the subset numbers
suggest the full run stays far below 6 min CPU.
