"""Device primitives: fingered FETs, FET rows, contacts, via stacks, taps."""
from .canvas import Canvas, DeviceLine, Label, Rect, um
from .contacts import poly_contact, tap, via_stack
from .fet import Gate, check_device, fet, fet_row

__all__ = ["Canvas", "DeviceLine", "Label", "Rect", "um", "poly_contact", "tap",
           "via_stack", "Gate", "check_device", "fet", "fet_row"]
