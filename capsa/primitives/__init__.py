"""Typed layout primitives of Capsa."""

from capsa.primitives.decap_array import DecapArray
from capsa.primitives.guard_ring import GuardRing
from capsa.primitives.matched_pair import MatchedPair
from capsa.primitives.mos_array import MosArray
from capsa.primitives.tap_strap import TapStrap

__all__ = ["DecapArray", "GuardRing", "MatchedPair", "MosArray", "TapStrap"]
