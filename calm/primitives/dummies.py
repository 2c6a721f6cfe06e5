"""Shorted end dummies: every terminal of a dummy goes to one rail."""

from calm import pcells, rows


def dummy(cell, name: str, kind: str, w: float, l: float, rail: str, x: int, y: int) -> rows.Finger:
    device = pcells.mos(cell, name, kind, w, l, 1, x, y)
    return rows.Finger(device, {"s": rail, "d": rail, "g": rail})


def is_dummy(finger: rows.Finger) -> bool:
    return len(set(finger.nets.values())) == 1
