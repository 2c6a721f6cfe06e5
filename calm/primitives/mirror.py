"""Ratioed, interdigitated current mirrors with shorted end dummies."""

from calm.primitives import dummies


def pattern(reference: int, output: int) -> str:
    """R and O fingers spread so that both have their centroid at the middle of the row.

    The reference fingers sit evenly in the row and the output fingers fill the rest. The row reads
    the same from both ends, so the centroids coincide."""
    total = reference + output
    if reference < 1 or output < 1:
        raise ValueError("a mirror needs at least one reference and one output finger")
    if reference % 2 and total % 2 == 0:
        raise ValueError(f"{reference}:{output} fingers cannot be placed symmetrically")
    slots = ["O"] * total
    half = reference // 2
    for n in range(half):
        # evenly spaced in the left half, mirrored into the right half
        place = round((n + 0.5) * (total / 2) / half - 0.5) if half else 0
        slots[place] = slots[total - 1 - place] = "R"
    if reference % 2:
        slots[total // 2] = "R"
    if slots.count("R") != reference:
        raise ValueError(f"{reference}:{output} fingers cannot be placed symmetrically")
    return "".join(slots)


def mirror(cell, names: tuple, kind: str, w_finger: float, l: float, counts: tuple, nets: tuple, rail: str,
           x: int, y: int) -> list:
    """Reference and output of a mirror as Fingers, with a dummy at each end.

    names and counts give the reference and output devices and their finger counts; nets gives each
    one's (s, d, g). Dummies tie to rail."""
    order = "D" + pattern(*counts) + "D"
    return dummies.place_row(cell, order, "RO", names, nets, kind, w_finger, l, rail, x, y)


def ratio(placed: list, names: tuple) -> float:
    """Output over reference, read back from the drawn gate widths."""
    width = {name: 0 for name in names}
    for finger in placed:
        for name in names:
            if finger.device.name.startswith(name + "_") and "dummy" not in finger.device.name:
                width[name] += sum(box.height() for _, box in finger.device.shapes("channel"))
    if not width[names[0]]:
        raise ValueError(f"no finger of {names[0]}")
    return width[names[1]] / width[names[0]]
