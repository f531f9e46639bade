"""Typed layout primitives of Capsa."""

from capsa.primitives.mos_array import MosArray
from capsa.primitives.tap_strap import TapStrap

__all__ = ["MosArray", "TapStrap"]
