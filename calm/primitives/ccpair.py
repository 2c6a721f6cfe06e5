"""Common-centroid differential pair: fingers in the order A B B A (repeated), with end dummies."""

from calm.primitives import dummies


def pattern(fingers: int) -> str:
    """A and B each get fingers (even) single fingers, mirrored about the middle: ABBA, ABBAABBA, ..."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a common-centroid pair needs an even number of fingers a side, not {fingers}")
    return "ABBA" * (fingers // 2)


def pair(cell, names: tuple, kind: str, w: float, l: float, fingers: int, nets: tuple, rail: str, x: int, y: int) -> list:
    """The pair as Fingers, dummies included. names and nets give A and B: nets are (s, d, g) triples,
    and each named device has total width w, split over its fingers. Dummies tie to rail."""
    order = "D" + pattern(fingers) + "D"
    return dummies.place_row(cell, order, "AB", names, nets, kind, w / fingers, l, rail, x, y)


def centroid(placed: list, name: str) -> float:
    """Mean x of the gates of one device's fingers, in nm."""
    xs = [finger.device.box("gate_poly").center().x for finger in placed if finger.device.name.startswith(name + "_")]
    if not xs:
        raise ValueError(f"no finger of {name}")
    return sum(xs) / len(xs)
