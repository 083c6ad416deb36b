"""Bit slices: description, sleep cells, drawing, sign-off and views."""
