# The full-adder bit slice

Source: `src/itsy_slice/slices/` (description `fa.py`, sleep cells `sleep.py`, drawing `draw.py`,
router `route/maze3.py`, layout checks `checks.py`, benches `bench.py`, sign-off `signoff.py`,
views `views.py`, Liberty `liberty.py`, sweep `sweep.py`). Tests: `tests/test_slice.py`.
Measured results: `reports/slice.md`.

## Bit pitch

**The bit pitch is 2.72 um = 8 x 0.34 um**: one unithd row (8 met1 tracks of 0.34 um). The LEF of
the slice states it in its header comment and its `SIZE ... BY 2.720`; `checks.check_pitch` reads the
prBoundary of the drawn GDS and requires a whole multiple of 0.34 um equal to the stated pitch.

Slices stack vertically, alternating N and FS (mirrored about x), so neighbours share a rail:
the VGND rail between an odd slice and the even slice above it, the switched rail VVPWR between an even
slice and the odd slice above it (the two headers of such a pair drive one rail in parallel).

## What the user writes (`fa.py`)

A list of gate instances left to right, each a row cell of the library at its swept size (its
description carries every transistor's W, L and device type, i.e. its Vt), the slice net on every
signal pin, and the ports with layer and position:

| gate | cell | pins | role |
|---|---|---|---|
| xp | itsy_sc__xor2_1 | A=a B=b Y=p | static CMOS |
| vi | itsy_sc__sdpl_inhibit_pull_1 | A=p B=a Y=v | SDPL, v = !p & a (B source-connected) |
| ua | itsy_sc__sdpl_and2_1 | A=p B=ci Y=u | SDPL, u = p & ci (B source-connected) |
| tap | itsy_sc__tapsleep_4 | SLEEP | own well taps + met3 straps |
| hdr | itsy_sc__sleephdr_2 | SLEEP | pfet_01v8_hvt header + rail discharge nfet |
| cco | itsy_sc__sleepclamp_0p42 | SLEEP, Y=co | output clamp |
| nr | itsy_sc__nor2_1 | A=u B=v Y=n | static CMOS |
| ic | itsy_sc__inv_1 | A=n Y=co | static CMOS (drives the next slice's SDPL source input) |
| xs | itsy_sc__xor2_1 | A=p B=ci Y=s | static CMOS |
| cs | itsy_sc__sleepclamp_0p42 | SLEEP, Y=s | output clamp |
| cp | itsy_sc__sleepclamp_0p42 | SLEEP, Y=p | clamp of p (see Sleep) |

co = p ? ci : a. SDPL is used wherever the source-input invariant allows: the family has no XOR, the
OR of the two SDPL outputs cannot be SDPL (each would reach a source input), and co must be static
CMOS because the next slice's SDPL AND takes it on its source input. The checker
(`itsy_slice.invariant`) passes on the slice and on three stacked slices (Verilog through Yosys,
`slices/netlist.py`), where ci of slices 1 and 2 is driven by the co inverter below; the macro's inputs
a, b and the bottom ci are declared CMOS-driven outside the block.

Rails are implicit: the row cells' met1 VPWR rail is the slice's switched supply **VVPWR**, their VGND
rail is VGND; bodies (VPB / VNB) are on the **true supply VPWR** and VGND, since the slice carries its
own taps; the header's always-on supply KAPWR (kit lpflow naming) is the slice's VPWR.

## Ports and fixed positions (even slice, um)

| port | layer | where |
|---|---|---|
| a, b | met2 | left edge, y = 1.02, 1.70 |
| s | met2 | right edge, y = 1.36 |
| ci | met2 | bottom edge, x = 15.87 (odd slice: top edge, x = 16.79, before mirroring) |
| co | met2 | top edge, x = 16.79 (odd slice: bottom edge, x = 15.87, before mirroring) |
| VGND | met3 strap + met1 rail | strap x = 12.25, full pitch; rail at y = 0 |
| VPWR | met3 strap | x = 12.88, full pitch (n-taps and header source) |
| SLEEP | met3 strap | x = 13.51, full pitch |
| VVPWR | met1 rail | y = 2.72 (shared with the mirrored neighbour) |

The odd slice is drawn from the same description with the carry ends exchanged and placed FS, so co(i)
meets ci(i+1) by abutment at alternating x (16.79, 15.87, 16.79, ...). Carry and SLEEP never run on a
supply strap or rail: `checks.check_edges` finds every met2/met3 shape crossing the top and bottom
edges, requires exactly the carry stubs and straps at their stated x on their own nets, and
`checks.check_stack` requires co of each slice and ci of the slice above to be one net in a stack of
three.

## Layout

Composed from the row cells: every gate is drawn by the row-cell builder (the same drawing the library
signs off), placed side by side in one row so rails, wells and implant bands abut, then the slice router
(`route/maze3.py`, li1/met1/met2 with mcon and via; maze.py is untouched) joins the slice nets. It sees
every shape of every cell with its net. Nets are routed long ones first, each with the routed nets as
walls; a net with no path is routed once more with them as a price, and the nets it crosses are ripped
up and queued after it. The A* heuristic is a Dijkstra on 80 nm blocks that sees the hard obstacles,
which both guides the search and refuses at once a net the blocks cannot connect. Same-net necks and
gaps left by joining shapes are mended (a square of the width rule, or a fill), never waived.
Why composition and not one flat CellDesc: the cells are already DRC/LVS clean and abutment-tested, the
in-cell router has only li1/met1 for a 45-transistor row, and met2 gives the slice the room it needs.

The tap/strap cell sits in the middle, so every diffusion is within the 15 um latch-up distance of its
taps (Magic full DRC of the slice alone is clean). Its n-tap connects to the VPWR met3 strap through a
via stack, never to the switched rail; its p-tap joins the VGND rail; the VGND strap drops onto a met1
tab of the VGND rail; the SLEEP strap lands on a met2 pad that the router connects. If the gates left of
the tap cell are narrower than its stated position, fill pads the gap; if wider, drawing stops with an
error (the straps never move).

## Sleep

- Header (`itsy_sc__sleephdr_2`): pfet_01v8_hvt, 2 fingers x 1.0 um, between VPWR and VVPWR, gate SLEEP.
  Its nwell stays on VPWR (a body on the switched rail would forward-bias the header's source junction
  in sleep). The same cell holds an nfet_01v8 (0.42 um) that discharges VVPWR while SLEEP = 1, on the n
  strip the header leaves empty. Without it the rail floated at about 0.4 V and the SDPL gates' source
  inputs, driven from the always-on side, leaked through lvt nfets whose gates sat at that level
  (36 nA from ci in one vector, more than the slice leaks awake).
- Clamps (`itsy_sc__sleepclamp_0p42`): nfet_01v8 from s, co and p to VGND, gate SLEEP. **While SLEEP = 1,
  s and co are held at 0 V** (the stated clamp level), so the next slice's carry input sees a defined 0.
  The clamp on p closes the last sneak path: a stays driven from outside during sleep and reaches the
  inhibit gate's source, whose lvt pull-down has p on its gate; p floated to about 0.2 V in the
  extraction (the powered-down xor2 pulls it nowhere when a = 1, b = 0) and that nfet conducted about
  20 nW.
- Stated times: with SLEEP asserted every output is within 10 % of Vdd of 0 V within 0.5 ns; after SLEEP
  falls, every output is within 10 % of its value within 2 ns (tt and ss, every input vector).
- Sleep-leakage assertion: the mean sleep leakage over the 8 vectors is at most 10 % of the mean active
  leakage (`signoff.sleep_leakage_bound`, reasons there). The planted fault (header gate tied to VGND)
  fails it by orders of magnitude.

## Build and test

    python -m itsy_slice.library --no-pictures        # the row cells (the slice reuses their descriptions)
    python -m itsy_slice.slices --update-committed     # GDS to build/slice, views to lib/itsy_slice
    python -m itsy_slice.slices.liberty                # NLDM + leakage states at tt ss ff (slow, ~3 min per corner)
    python -m itsy_slice.slices.sweep                  # header / clamp sizing sweep (schematic)
    python -m pytest tests/test_slice.py
