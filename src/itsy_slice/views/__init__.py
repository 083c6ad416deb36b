"""Views of a cell: pictures, CDL, LEF, Verilog, Liberty."""
