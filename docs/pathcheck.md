# Path check: a library's users meet our Liberty (issue 25 part 3)

`python -m itsy_slice.pathcheck` (`make pathcheck`) writes `reports/pathcheck.json` (the record the unmet
list reads) and `reports/pathcheck.md` (every figure); `tests/test_pathcheck.py` re-runs it in CI at tt and
ss and holds the record to the fresh run. Source: `src/itsy_slice/pathcheck/`, `flows/pathcheck/`. Work
in `build/pathcheck/`.

## The circuit

Two chains through every logic row cell (`pathcheck/chain.py`), each stage loaded by the next:

- **S** (`in_s` -> `out_s`, 21 stages): every SDPL gate entered through its source-connected input (B, or
  C of the 3-input gates), each driven by a static CMOS cell, as the SDPL rule requires: inv_1, then in turn
  inv_2, nand2_1, nor2_1, xor2_1, inv_1 between the SDPL gates, and inv_1 last.
- **G** (`in_g` -> `out_g`, 12 stages): inv_1, every SDPL gate through its gate input A (an SDPL output
  into the next SDPL gate's A, allowed: A reaches gates only), inv_1.

Side inputs come from the ports `hi` and `lo` at the values that sensitise the entered arc (its first
case in the committed NLDM record that sensitises both edges): `set_case_analysis` in OpenSTA, ideal DC
sources in ngspice. The netlist is checked by the SDPL invariant checker (primary inputs declared
CMOS-driven), then placed and routed by OpenROAD with the block's recipe unchanged (`flows/block/pnr.tcl`:
unithd rows, our tap and fill cells, PDN, 35 % utilisation, detailed route; 40 x 40 um, no DRT
violations) and its wires extracted by OpenRCX into a SPEF. One P&R serves both corners.

## Timing

ngspice (`pathcheck/sim.py`) runs each cell's Magic rc extraction (`verify.magic_extract`, the netlist its
Liberty was measured on) joined by every resistor and capacitor of the SPEF (`pathcheck/spef.py`; a
coupling capacitor stays between its two nets, OpenSTA grounds it). Simulator setup from `simsetup.py`,
purpose `nldm` (the Liberty's own), largest step 5 ps. The chain inputs are ideal ramps at 0.0531329 ns
20-80 % (the third slew of the Liberty's tables, 0-100 % in slew/0.6 as the NLDM bench); both chains rise
once and fall once, then follow 16 seeded random vectors (seed 20261225), each held 4 ns (tt) or 8 ns
(ss); at the end of every step every net must be within 10 % of Vdd of its logic value (from the cells'
truth tables), else the run stops.

OpenSTA (`flows/pathcheck/sta_timing.tcl`) reads the routed netlist, the same SPEF, our Liberty of the
corner and constraints written by `pathcheck/flow.py` (inputs at time 0 with the same slew, the side ports
constant). At the output pin of every stage, rise and fall separately: arrival (50 %, from the input's 50 %)
and slew (20-80 %), OpenSTA against ngspice within 10 %; and the worst path OpenSTA reports
(`find_timing_paths`, its endpoint and edge) must be the one ngspice finds slowest.

Planted min-for-max, each must fail somewhere the real run passes: OpenSTA's min path and min arrivals and
slews (`-path_delay min`); a Liberty copy with `cell_rise`/`cell_fall` and `rise_transition`/
`fall_transition` exchanged in every arc.

## Energy

The simulation's activity goes to OpenSTA as it happened: a VCD of every net (its 50 % crossings, dumped
also as each instance pin on the net) read with `read_vcd`, then `report_power` per instance
(`flows/pathcheck/sta_power.tcl`). The simulated energy is that of every supply and every side-input
source over the whole run; the chain inputs' ideal sources are left out, as a power tool gives a top-level
port's net no driver. Both sides include leakage over the same span.

- The chain, per corner: total against total.
- Per logic cell a bench, ideal ramp -> inv_1 -> cell -> inv_1 (no wires), all copies in one deck, each
  with its own supply: an SDPL cell entered through its source input and through A, a CMOS cell through A
  (the frame's reference). A cell's gap is (E_OpenSTA - E_ngspice) over the cell's simulated share, the
  bench's simulated energy less OpenSTA's figure for the driver and the load: every disagreement is put on
  the cell and measured against the cell's own energy, not the bench's. The same with the Liberty
  regenerated from the records with the source-input energy taken out (the VPWR-only figure before issue
  25) shows what that model does.

An SDPL cell whose worst gap (tt or ss, either entry) is over 15 % is a row of the unmet list
(`targets.pathcheck_rows`); each SDPL datasheet states its cell's gaps.

## Measured (reports/pathcheck.md)

Timing is not within 10 % at tt or ss. Chain G (gate inputs only) is within 10 % in arrival at every
stage (-8.2 % to +8.0 %) but not in slew; chain S is 17-26 % early from its first stage on: the inv_1 that
drives sdpl_and2_1's B has OpenSTA at 0.0626 ns against 0.0800 ns in ngspice (tt rise). The cell that
drives a source-connected input charges the SDPL gate's output load through the pass device, while the
Liberty gives that pin only its own capacitance (2-4 fF; the format has no pin capacitance that depends on
another pin's load) and the B->Y arc was measured from an ideal source. Slews are off on both chains by up
to 50-68 % (NLDM output slews from ideal-ramp inputs; pass-gate outputs). The worst path agrees at both
corners (`out_s` fall; OpenSTA 2.24 ns against 2.80 ns at tt, 3.76 ns against 4.67 ns at ss), and both
planted min-for-max faults are caught.

Energy: the chain is within 3 % at both corners (tt -2.7 %, ss -2.6 %; with the VPWR-only Liberty, the
same run: -32.3 % and -31.5 %). Per SDPL cell the worst gaps (tt/ss, either entry) are within 15 % for
eight cells (sdpl_and2_1 -2.1 %, andn3_1 -9.3 %, andp3_1 -14.3 %, dual_tg_1 -6.9 %, inhibit_pull_1
-12.9 %, inhibit_tg_1 -10.2 %, or2_1 +2.2 %, orn3_1 -7.5 %) and over it for two, on the unmet list:
sdpl_dual_pull_1 +16.2 % (ss, through B) and sdpl_orp3_1 +28.2 % (tt, through C). Without the
source-input energy, entering through the source input gave -60 % to -100 % on seven cells. The CMOS
references: inv_1 0.0 %, inv_2 -1.2 %, nand2_1 -5.9 %, nor2_1 -3.3 %, xor2_1 -20.7 % (tt).

## Left open

- Timing through a source-connected input (above): the format cannot carry it; a Liberty that did (a
  receiver or pin capacitance depending on the output load, or arcs characterised with a real driver)
  is not written.
- Internal energy per input state: internal_power is the mean over an arc's sensitising cases (no `when`
  per case is written); the two largest gaps (xor2_1 -21 %, sdpl_orp3_1 +28 %) are on arcs with several
  cases, the likely reason, not shown (the records keep no per-case energy).
- Where the energy is booked: on the SDPL cell, not on the rail of the driver that delivers it. Totals
  agree; a per-instance or per-rail report moves it from the driver to the SDPL cell. An input edge that
  switches no output has no arc; its energy is only in the pin capacitance.
- The full-adder slice gets no source-input energy (`slices/liberty.py`; its a and b feed SDPL source
  inputs inside): its Liberty internal energy is still the VPWR-only figure and is not measured here.
- `simsetup.py` lists for each purpose the benches that use it; the path check runs with purpose `nldm`
  and is not named there yet (the module belongs to another change in progress).
