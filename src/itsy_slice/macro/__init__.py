"""The N-bit ripple-carry macro: N full-adder slices stacked at the bit pitch,
joined to the macro's boundary pins by the channel router (issue 7).

plan.py (floorplan, channels), draw.py (GDS), netlist.py (CDL, structural
Verilog), views.py (Verilog model, LEF), checks.py (layout invariants),
bench.py (ngspice on the extraction), signoff.py (DRC, LVS, faults, report),
build.py (CLI: python -m itsy_slice.macro).
"""
