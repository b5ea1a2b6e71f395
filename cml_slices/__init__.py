"""Placeable CML slices for IHP SG13G2."""
