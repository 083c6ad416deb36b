"""The comparison of the itsy-slice macro with the same RTL on sky130_fd_sc_hd.

vectors  the input vectors every adder bench uses (shared with the macro)
design   what the bench needs of any extracted N-bit adder: netlist + port map
designs  the reference blocks and the macro (wired to the macro build's output)
equiv    proof that a netlist or model equals rtl/rca.v (Yosys SAT, iverilog)
bench    the one ngspice bench: function, delay, energy per addition, leakage
sleep    the sleep-leakage assertion and the header-tied-on fault hook
run      `make compare`: fresh runs -> reports/comparison.md (report.py)
"""
