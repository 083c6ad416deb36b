"""A path check, as a library's users meet it (issue 25 part 3).

    python -m itsy_slice.pathcheck [--corners tt ss] [--threads 2]   # reports/pathcheck.{json,md}

1. Two chains of our row cells (chain.py): S enters every SDPL gate through its source-connected
   input (each driven by a CMOS cell), G through its gate input A (SDPL into SDPL); every stage is
   loaded by the next. Checked by the SDPL invariant checker, placed and routed once by OpenROAD with
   the block's recipe (flows/block/pnr.tcl), its wires extracted by OpenRCX (SPEF).
2. ngspice of the same chains (sim.py): each cell's Magic rc extraction (the netlist its Liberty was
   measured on) joined by the SPEF's resistors and capacitors (spef.py), chain inputs driven by ramps
   at 0.0531329 ns (a slew the Liberty indexes), side inputs at the constants that sensitise each arc;
   then a seeded random vector sequence.
3. OpenSTA on the routed netlist with the SPEF and our Liberty (flows/pathcheck/sta_timing.tcl): at
   every stage output, arrival (50 %) and slew (20-80 %), rise and fall, within 10 % of ngspice; the
   worst path OpenSTA reports must be the one ngspice finds slowest (endpoint and edge). Planted
   min-for-max: the min path, and a Liberty copy with rise and fall tables confused, must fail.
4. Energy: OpenSTA report_power with the activity of the simulation (a VCD of every net, read_vcd)
   against the energy of every supply and side-input source of the simulation: the chain per corner,
   and per logic cell a bench inv_1 -> cell -> inv_1 (SDPL cells entered through the source input and
   through A; the CMOS cells are the frame's reference). A cell's gap is (E_sta - E_sim) over the
   cell's simulated share (the bench's simulated energy less OpenSTA's figure for driver and load).
   The same with the Liberty's source-input energy taken out (the VPWR-only figure) shows what the
   source-energy model of issue 25 buys.

Records: reports/pathcheck.json (committed), reports/pathcheck.md; the unmet list reads the record
(targets.pathcheck_rows). Work in build/pathcheck/.
"""
from .check import CORNERS, ENERGY_LIMIT, TOLERANCE, within  # noqa: F401
