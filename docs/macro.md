# The N-bit ripple-carry macro

Source: `src/itsy_slice/macro/` (floorplan and channels `plan.py`, drawing `draw.py`, netlists
`netlist.py`, Verilog model and LEF `views.py`, layout invariants `checks.py`, ngspice bench
`bench.py`, sign-off and report `signoff.py`, CLI `build.py`). Tests: `tests/test_macro.py`.
Committed views (8 bits): `lib/itsy_macro/itsy_rca8.{lef,cdl,v}`. Measured results:
`reports/macro.md`.

## What it is

N full-adder slices (`slices/fa.py`, N = 1..16, default 8) stacked at the bit pitch 2.72 um, even
bits N and odd bits FS as the slice is drawn and checked (`docs/slice.md`): the carry ripples by
abutment on met2, SLEEP / VPWR / VGND run on the slices' met3 straps. Four channels, routed by the
project's channel router (`route/channel.py`, constrained left-edge with doglegs; no OpenROAD),
join the slice ports to the macro's boundary pins:

    +----------------------------------------------+  top channel: co to the top edge
    | left |  slice N-1                     | right|
    |      |  ...                           |      |
    |      |  slice 1 (FS)                  |      |
    |      |  slice 0 (N)                   |      |
    +----------------------------------------------+  bottom channel: ci from the bottom edge

| pins | edge, layer | where (8 bits, um) |
|---|---|---|
| a[k], b[k] | left, met3 | y = 0.68 + 2.72 k + 1.02 (a), + 1.70 (b): the same in every bit |
| s[k] | right, met3 | y = 0.68 + 2.72 k + 1.02 |
| ci | bottom, met2 | x = 22.31 |
| co | top, met2 | x = 22.31 (the same x as ci: macros cascade by abutment) |
| VGND, VPWR, SLEEP | met3 straps, bottom to top edge, 0.33 wide | x = 30.025, 30.655, 31.285 (left edges) |

**Why the channels do real work.** The odd slices are mirrored, so their a and b pins arrive
swapped (a above b). The macro gives every bit the same pin order (a at +1.02, b at +1.70 um in
the bit), a pattern that repeats at the bit pitch whatever the mirroring, so the left channel must
cross a and b in every odd bit: a cyclic vertical constraint that the router breaks with doglegs
(5 tracks; channel density 2, and two branch ends facing each other need 2 track pitches). The
side pins sit on the kit's hd met3 track grid (y = 0.34 + j 0.68 um) and ci / co on its met2 grid
(x = 0.23 + j 0.46 um): every channel size is the smallest that routes in steps that keep them
there. The slice's s pin (1.36 um) is off that grid; the right channel moves it to +1.02 um. The
cost is area: the left channel is 3.68 um wide (10 % of the 8-bit macro); pins in the slices'
own order would need straight wires only.

**Layers.** The side channels run vertically: they are routed as horizontal channels and
transposed, so trunks are met2 (vertical) and branches met3 (horizontal), the hd preferred
directions. Where a met3 branch meets a slice's met2 side pin, an adapter (via2 with its met2 and
met3 pads, 0.51 um strip) sits between channel and slice. Bottom and top channels: trunks met3
(horizontal), branches met2; the three met3 straps run on through them to the macro's edges and
the router gets them as keep-outs (no router shape on met3 comes within the met3 spacing of a
strap; met2 may cross under them). For odd N the top slice is an even slice whose co leaves at
19.55 um: the top channel jogs it to 18.63 (one met3 track, the top channel is then 1.36 um high).

**Power.** VPWR and VGND are the slices' met3 straps, 0.33 um wide, continued to the top and
bottom edges (LEF pins from edge to edge); VGND also runs on the met1 rails between slices. The
switched rails VVPWR are internal: each even slice and the odd slice above it share one (their
headers in parallel). The macro's outline encloses every drawn shape (the slices' rails overhang
their edges by 0.24 um, the bottom and top channels hold them); nwell keeps 0.49 um to the top
and bottom edges and 0.19 um past the slices' left/right edges, inside the channels: a neighbour's
nwell spacing is the integrator's halo.

## Views

- GDS (build/macro/<name>/, never committed): the top cell references the two slice cells as
  `python -m itsy_slice.slices` drew them and adds only channels, adapters, strap extensions,
  pin shapes, labels and the prBoundary. A flat copy without the slices' labels and prBoundary is
  what the parasitic extraction and the LEF check read.
- CDL (`netlist.py`): hierarchical, from the slice description: the even and odd slice subckts as
  `SliceDesc.cdl()` writes them, then the macro over them (carry chained, VVPWR per pair).
  netgen compares it cell by cell with Magic's hierarchical extraction.
- Verilog (`views.py`): the slice's functions chained N times, SLEEP = 1 puts every output at 0
  (the clamp level); a specify block with one path per input bit -> output bit that exists (the
  slice's arcs chained through the carry), (rise, fall) of the output at tt 1.80 V 25 C, the
  bench's load and input slews stated in its comment. Measured paths (ci -> co, ci -> s[j],
  a[0] -> s[j], a[0] -> co) come from the committed record `lib/itsy_macro/itsy_rca8.delays.json`,
  written by the macro bench (`python -m itsy_slice.macro.bench --width 8 --record`, tt, once;
  CI's tt run fails if the record is more than 1 % off); every other path is derived from the
  slice's tt NLDM record along the carry chain and marked `// derived`; SLEEP paths are 0 (no delay
  measured). iverilog -gspecify applies a bit-selected path to the whole bus (it warns), so there
  only the scalar ci -> co is exact per path.
- LEF: CLASS BLOCK, pins as above, OBS li1 and met1 over the whole macro, met2 and met3 as drawn
  minus the pin shapes; a header comment states pitch, straps and positions.
- PNG: `python -m itsy_slice.macro --png` (build/macro/<name>/<name>.png; a copy of the 8-bit one
  is `reports/macro_rca8.png`).

## Checks (tests/test_macro.py)

- Layout invariants on the drawn GDS: slices/checks.py (pitch, edges, taps) on the slice cells as
  the macro's GDS holds them, its stack check on the whole macro (co of each bit meets ci of the
  next, straps one net each), and macro checks: placement (N instances at x, y = bottom + k x
  pitch, odd ones mirrored; outline encloses everything), pins (each reaches its edge on its
  layer with its label, no pin shares a net with another, ci / co / SLEEP on no supply net, co at
  ci's x).
- Magic DRC (full) and both kit KLayout decks: N = 4, 8, 16. netgen LVS against the CDL: 4, 8, 16.
- SDPL source-input checker on the macro's structural netlist (a, b, ci declared CMOS-driven
  outside; ci of bits 1.. is driven by the co inverter below).
- ngspice on the R+C extraction of the 8-bit macro at tt and ss (`bench.py`): full carry ripple
  both polarities, a0 -> s[7], 200 random vectors (seed 20261216) and two SLEEP vectors against
  the Verilog model (iverilog); worst ci->co and a[0]->s[7] measured with the input slew beside.
- Planted faults: a met2 bridge between the trunks of a[1] and b[1] and a removed via2 of a[1]
  in the left channel both fail LVS naming the net; co of every slice taken from the SDPL AND's
  output fails the invariant checker (bit1.ua.B driven by bit0.ua.Y); a pin moved off its column
  fails the pin check.
- Every width 1..16 builds and passes the placement and pin checks.

## Build and test

    python -m itsy_slice.slices                            # the slice (GDS in build/slice)
    python -m itsy_slice.macro --widths 4 8 16 --update-committed [--png]
    python -m itsy_slice.macro.signoff --width 8           # DRC, LVS, checks, tt + ss, report
    python -m itsy_slice.macro.signoff --report-only       # reports/macro.md from the test results
    python -m pytest tests/test_macro.py

## If the slice changes

Nothing here depends on numbers of the slice except through its description (`fa.py`: port
positions, straps, pitch) and its drawn width. A wish for the slice's author, not done here (the
slice is signed off and owned elsewhere): s at 1.02 or 1.70 um (on the met3 grid) would make the
right channel a straight wire.
