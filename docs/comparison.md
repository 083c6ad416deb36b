# The comparison: itsy-slice macro against the same RTL on sky130_fd_sc_hd

`make compare` (= `python -m itsy_slice.compare`) writes `reports/comparison.md` and its PNGs
from fresh runs. The code is `src/itsy_slice/compare/`; the reference flow is
`src/itsy_slice/reference.py` with `flows/reference/`.

## One RTL

`rtl/rca.v` (`module rca #(N = 8)`) is the only adder RTL. Proof that a design equals it
(`compare/equiv.py`):

- **Yosys SAT** (`prove_equivalent`): a miter of `rca` (N = width) and the design; every output
  equal for every input. ORFS netlists (`6_final.v`) are read with the kit cells' Liberty
  `function`s (fa_1 included). A Verilog model with a SLEEP input is wrapped with SLEEP = 0.
  A netlist with one cell input rewired onto another operand bit fails with a counterexample
  (tests/test_reference.py).
- **iverilog** (`simulate_against_rtl`): exhaustive for 2N+1 <= 13 input bits, else the
  carry-chain vectors + 1000 fixed-seed random vectors. Used on the macro's model beside the proof.

## The reference blocks

`rtl/rca.v` through ORFS on sky130hd, built twice: `fa` (fa_1 allowed: 8 × fa_1) and `nofa`
(fa_1/ha_1 forbidden: `ADDER_MAP_FILE` emptied, `DONT_USE_CELLS`); `flows/reference/config.mk`.
Both: Magic DRC (full, hierarchical and flat) 0 errors, netgen LVS unique match against the
powered netlist, Magic flat extraction by the project's one script (`scripts/magic/extract.tcl` through
`verify.magic_extract`, the same as every cell's; docs/extraction.md):

- `rc`: every capacitance once, with the `extresist` R network grafted in. Transients run on this.
- `c`: the same capacitances without the R network. DC leakage runs on this. A DC
  operating point cannot resolve pA supply currents through the R network's milliohm resistors:
  on the R+C netlist the fa block's supply current came out −0.76 nA (KLU) and −0.53 nA (Sparse),
  that is, power flowing *into* the supply. On the C-only netlist both solvers give +24.7 pA,
  and it balances the ground current (KCL).

The core area of the reference is set by `CORE_AREA` (59.80 × 57.12 µm, kept above the PDN strap
pitch), not by its cells. The table therefore gives the cell area beside it.

## The bench (`compare/bench.py`), the same for every design

Every data input is driven by a kit `inv_1` (from an ideal PWL source with 50 ps edges); every
output drives one kit `inv_1` input. Drivers and loads have their own supply. The design's
VPWR / VGND / SLEEP each have their own source, with 0 V sense sources at every pin.

- **Function**: carry-chain vectors, then the fixed-seed random sequence
  (`compare/vectors.py`). Each output is sampled 0.1 ns before the next vector and must be within
  10 % of Vdd of the Verilog model's value.
- **Delay**: 50 %–50 % at the design's pins, rise and fall, ci→co (through a = 1…1 and through
  b = 1…1) and a0→s[N−1]. The 10–90 % input slew at the pins is measured and reported beside it.
  These slews depend on each design's input capacitance, since the driver is the same.
- **Energy per addition**: ∫P dt over the N_random input changes into the random vectors, divided
  by N_random, each change followed by a full period. P is the paper's measure at the pins,
  Vdd·Idd + Σ Vin·Iin − Σ Vout·Iout (+ SLEEP). The bench figure adds the drivers and loads.
  Check: trapezoidal and Gear integration give 247.0 / 247.3 fJ for the fa block (tt, 4 changes).
- **Solver checks**: a DC operating point must satisfy KCL at the design's pins (`kcl_check`). The
  run fails when it does not. KLU once returned a false operating point: on the nofa block at ss
  (a=28, b=206, ci=1) it gave 0.66 µA in at VPWR and 0.26 nA out at VGND, and no current anywhere
  else. ngspice's Sparse solver gives 0.26 nA at both pins, so the DC decks use Sparse. Transients
  keep KLU: on the fa block at tt it agrees with Sparse to 1e-5 in energy and waveform. Each
  energy window must also balance its charge: the net charge into the pins may be at most 0.1 % of
  the charge drawn from VPWR (the fa block at tt: −0.012 fC of 554 fC).
- **Leakage**: one DC operating point per vector, the same drivers and loads: 256 vectors
  (fixed seed, all-zeros and all-ones among them), or every state when there are fewer. The
  macro runs awake (SLEEP = 0) and asleep (SLEEP = Vdd). The reference blocks have no sleep
  mode, so their sleep row shows their active leakage.
- Corners (`characterize.bench.CORNERS`): tt 1.80 V 25 °C, ss 1.60 V 100 °C, ff 1.95 V −40 °C.
  Vector period: 5 / 9 / 4 ns.

## The macro column

It is wired to the macro build of issue 7:

| what | default path | option |
|---|---|---|
| GDS, top cell `itsy_rca8` | `build/macro/itsy_rca8/itsy_rca8.gds` | `--macro-gds`, `--macro-name` |
| Verilog model (module `itsy_rca8`) | `lib/itsy_macro/itsy_rca8.v` | `--macro-model` |
| LEF (`SIZE` = outline) | `lib/itsy_macro/itsy_rca8.lef` | `--macro-lef` |

The macro GDS is extracted here with the same script as the reference blocks. Its
ports are mapped by name: `a[i] b[i] s[i] ci co SLEEP VPWR VGND` (also `VDD/VSS/VPB/VNB`).
Any other port stops the run with an error naming it; `MacroPaths.port_overrides` can map it
(e.g. `{"VVPWR": "float"}`). While the files are missing, `make compare` writes the reference
side, marks the report **INCOMPLETE** with the missing paths, and exits 3.

## Sleep-leakage assertion and planted fault (`compare/sleep.py`)

The assertion is the slice's own (`slices.signoff.sleep_leakage_bound`): the mean sleep
leakage over the vectors must be at most 10 % of the mean active leakage of the same design on
the same bench. `make compare` applies it to the macro at every corner. It also builds a copy of
the macro in which every slice cell it instances (`itsy_fa_slice`, `itsy_fa_slice_odd`) is
replaced by `slices.signoff.damaged_header_on` (header gate tied to VGND). It extracts that copy
and asserts that the check fails.

CI (`tests/test_compare.py`) runs this same path — extraction, port map, bench, model proof,
assertion, hook — on a 1-bit stand-in: the built slice instanced in a top cell that carries its
pins. At tt the good copy passes (21 pW asleep against 5.3 nW awake). The copy with its header
tied on fails (≈ 120 µW asleep). The hook is also shown to replace both slice variants in the
three-slice stack, each with its header gate on VGND. The stand-in is a test vehicle only, not
a row of the table.

## Cost (measured on this machine, 8 cores shared with other jobs)

| run | CPU | wall |
|---|---|---|
| CI part: tests/test_reference.py + tests/test_compare.py, `pytest -n 2` (both ORFS builds at NUM_CORES 1, DRC/LVS/extraction, SAT proofs, ngspice at tt and ss with 9 + 4 vectors, the stand-in) | 578 s | 5.8 min |
| `make compare` with the macro (ORFS from scratch, 3 designs × tt/ss/ff × 209-vector transient + 256-vector leakage, header fault) | 6 640 s | 58 min at 2 jobs |

In CI the reference blocks run the carry-chain vectors and the first 4 random vectors of the
shared sequence at tt and ss (`ITSY_REFERENCE_RANDOM` raises this). `make compare` runs the
first 200, the same for every design. ngspice on the R+C extraction costs about 0.45 s CPU per
simulated ns for the fa block, 0.55 for the nofa block and 0.45 for the macro, plus a netlist
load of about 15 s.
