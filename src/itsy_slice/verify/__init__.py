"""Sign-off chain: Magic DRC/extraction, KLayout DRC, netgen LVS, XOR against the kit.

Every tool runs with cwd = the given workdir, so its scratch files land there.
"""
from .klayout_drc import klayout_drc
from .magic import magic_drc, magic_extract
from .netgen import LvsReport, netgen_lvs
from .tools import DrcReport, ToolFailed, ToolMissing, pdk_root, require_tool
from .xor import XorReport, xor_against_kit

__all__ = ["ToolMissing", "ToolFailed", "require_tool", "pdk_root", "magic_drc", "klayout_drc",
           "magic_extract", "netgen_lvs", "xor_against_kit", "DrcReport", "LvsReport", "XorReport"]
