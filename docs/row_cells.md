# Row cells: template, builder, router

**Template** (`src/itsy_slice/tech/sky130.toml`, `[row]`): height 2.72 um (unithd), met1 rails 0.48 um
centred on the top and bottom edges, a 0.17 um li1 strip under each rail joined by one mcon per site.
nwell band y 1.305..2.910 (past the cell edge by 0.19 in x), nsdm band -0.19..1.015, psdm band
1.355..2.910, full width, so the bands merge with any neighbour, ours or the kit's. Cells whose pfets
are all hvt draw a full-width hvtp band 1.25..2.72, as the hd cells do; lvtn of an lvt cell must keep
0.38 um from the cell edge (lvtn.9 against a neighbour's hvtp).

**Strips**: the n transistors hang from y = 0.885 (nsdm band - nsdm.5a), the p transistors stand on
y = 1.485 (nwell band + difftap.8). Max W on one finger: 0.80 um (n), 1.15 um (p); wider devices use
fingers. Every gate column has one poly contact in the channel between the strips (licon at
y 1.075..1.245: licon.14 from n diff, licon.9 from p diff), so a column carries one gate net; two
contacted columns stand at least 0.54 um apart (poly pad 0.33 + poly.2).

**Builder** (`cells/rowcell.py`): the description gives the transistors (W, L, type, fingers, nets)
and a plan: which transistor sits in which column of each strip. Region nets follow by an Euler path
through each run of gates (a run breaks where neighbours share no source/drain); an inner region is left
uncontacted when only its two gates use it. Columns are packed left to right, the cell is rounded up to
whole sites and centred.

**Router** (`route/maze.py`): li1 and met1 with mcon vias, wires as centre lines on a 10 nm grid;
other nets' shapes are painted into numpy masks grown by spacing + half width. All nets are routed
with negotiated congestion (PathFinder): overlaps cost more each round until none is left. Notches
between shapes of one net are filled where the two shapes face each other. A cell that cannot be routed
is spread by one step per column gap and drawn again (xor2_1 needs one step).

**Tap and fill**: `itsy_sc__tap_1` (1 site) swaps the row's implant bands for a p+ substrate tap under
VGND and an n+ well tap under VPWR; its implant patches keep psdm.2/nsdm.2 from the neighbours' bands
and its n-tap stays 0.135 um inside the cell edge so flipped rows keep difftap.3. Fill cells carry the
met1 rails, wells and implant bands (no li1: each logic cell ties its own li1 strip to met1).

**Abutment rule across flipped rows (hvtp corners)**: the static CMOS cells, like the kit's, draw hvtp as a
full-width band to the VPWR edge; SDPL cells (lvt pfets), tap and fill draw none there. Where a row meets the
flipped row above it, a cell boundary with a banded cell below-left and above-right and unbanded cells in
the other two places is forbidden: the bands touch at one point (kit KLayout hvtp.1/hvtp.2; Magic does not
flag it). No cell can avoid it alone, so the placer must: `flows/block/vt_corners.tcl` pads the banded cell one
site away and places again, and P&R fails if a corner is left. Tests: `tests/test_cells.py`
(`test_drc_diagonal_hvtp_corner_*`: the corner is flagged, the same cells one site apart are clean) and
`tests/test_block.py` (`test_vt_corner_*`: a planted corner described in the test and written as DEF into `build/block/vt_case/`).
