"""CALM: SG13G2 layout primitives and analog memory blocks."""
