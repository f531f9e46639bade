"""Capsa: typed layout primitives for IHP SG13G2 and the memory blocks built from them."""
