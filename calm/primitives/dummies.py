"""Shorted end dummies: every terminal of a dummy goes to one rail."""

from calm import pcells, rows

FINGER_GAP = 1500


def dummy(cell, name: str, kind: str, w: float, l: float, rail: str, x: int, y: int) -> rows.Finger:
    device = pcells.mos(cell, name, kind, w, l, 1, x, y)
    return rows.Finger(device, {"s": rail, "d": rail, "g": rail})


def is_dummy(finger: rows.Finger) -> bool:
    return len(set(finger.nets.values())) == 1


def place_row(cell, order: str, letters: str, names: tuple, nets: tuple, kind: str, w_finger: float, l: float,
              rail: str, x: int, y: int) -> list:
    """Single fingers left to right in the order given. Each letter of letters stands for the device
    of the same index in names and nets ((s, d, g) triples); D is a shorted dummy tied to rail.
    Finger n of a device is named NAME_n."""
    placed, count = [], dict.fromkeys(letters + "D", 0)
    for letter in order:
        if letter == "D":
            finger = dummy(cell, f"{names[0]}_dummy{count['D']}", kind, w_finger, l, rail, x, y)
        else:
            index = letters.index(letter)
            device = pcells.mos(cell, f"{names[index]}_{count[letter]}", kind, w_finger, l, 1, x, y)
            finger = rows.Finger(device, dict(zip(("s", "d", "g"), nets[index])))
        count[letter] += 1
        placed.append(finger)
        x = finger.device.bbox().right + FINGER_GAP
    return placed
