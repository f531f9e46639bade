"""Sizing of the bit cells: the sizing table and its reader."""

from capsa.sizing.table import CellSizing, DeviceSize, SizingError, load_table, TABLE_PATH

__all__ = ["CellSizing", "DeviceSize", "SizingError", "load_table", "TABLE_PATH"]
