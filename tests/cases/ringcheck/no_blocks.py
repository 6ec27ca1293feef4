"""A description that names no blocks."""

CELLS = {}
