"""programmer: the OTA, rectifying mirror, safe START, VCG clamp and bias of the trim block.

Usage: python -m blocks.programmer   (writes build/netlist/programmer.spice and build/gds/programmer.gds)"""

from blocks import common
from calm import rows
from calm.primitives import ccpair, mirror

NAME = "programmer"
PORTS = ["vdd", "vss", "vx", "vcg", "vtarg", "prog", "start", "vs", "vb1", "iref"]

# Sizes in um. iref is the reference diode and also the VB2 bias of the cell's mi2.
DEVICES = {
    # reference, and the currents that are on only in program mode
    # The mirrors keep their gates biased in both modes and are switched in their drains. Switching
    # the gate line shared its charge with iref when PROG rose, so I1 and I2 of the cell collapsed
    # for tens of microseconds and an erased cell entering from run mode rose toward the clamp.
    # mbias, always on, keeps the latch kicks on the gate line off the reference node.
    "mref": {"kind": "nmosHV", "w": 5.0, "l": 4.0, "ng": 2, "d": "iref", "g": "iref", "s": "vss", "b": "vss"},
    "mbias": {"kind": "nmosHV", "w": 1.0, "l": 0.6, "d": "iref", "g": "vdd", "s": "tailg", "b": "vss"},
    "mtail": {"kind": "nmosHV", "w": 40.0, "l": 2.0, "ng": 4, "d": "taild", "g": "tailg", "s": "vss", "b": "vss"},
    "msink": {"kind": "nmosHV", "w": 56.0, "l": 2.0, "ng": 8, "d": "sinkd", "g": "tailg", "s": "vss", "b": "vss"},
    "mtailon": {"kind": "nmosHV", "w": 4.0, "l": 0.6, "d": "tail", "g": "prog", "s": "taild", "b": "vss"},
    "msinkon": {"kind": "nmosHV", "w": 4.0, "l": 0.6, "d": "sink", "g": "prog", "s": "sinkd", "b": "vss"},
    # Gate capacitance on the bias line. The latch swings the sources of the steering pair within a
    # microsecond, and msink's overlap would otherwise kick the 50 nA reference far off.
    "mdecap": {"kind": "nmosHV", "w": 10.0, "l": 10.0, "ng": 2, "d": "vss", "g": "tailg", "s": "vss", "b": "vss"},
    # OTA: its output oa is high while VTARG is above VCG
    "mina": {"kind": "nmosHV", "w": 16.0, "l": 2.0, "ng": 4, "d": "oa", "g": "vcgo", "s": "tail", "b": "vss"},
    "minb": {"kind": "nmosHV", "w": 16.0, "l": 2.0, "ng": 4, "d": "om", "g": "vtarg", "s": "tail", "b": "vss"},
    "mloada": {"kind": "pmosHV", "w": 8.0, "l": 4.0, "ng": 2, "d": "oa", "g": "om", "s": "vdd", "b": "vdd"},
    "mloadb": {"kind": "pmosHV", "w": 8.0, "l": 4.0, "ng": 2, "d": "om", "g": "om", "s": "vdd", "b": "vdd"},
    # In run mode the tail is off, so both OTA outputs are pulled to VDD. Left to the leakage of the
    # pair, they had no usable DC path at ff_cold, where the operating point fell back on ngspice's
    # transient solution and left picoamps of false gate current on FG.
    "mloadoff": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "om", "g": "prog", "s": "vdd", "b": "vdd"},
    "moutoff": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "oa", "g": "prog", "s": "vdd", "b": "vdd"},
    # a pair steers the full programming current out of the diode m2 while oa is above om, and into
    # VDD otherwise; m3 mirrors m2 into VS, k = 3
    "msteer": {"kind": "nmosHV", "w": 2.0, "l": 1.0, "d": "oo", "g": "oa", "s": "sink", "b": "vss"},
    "mdump": {"kind": "nmosHV", "w": 2.0, "l": 1.0, "d": "vdd", "g": "om", "s": "sink", "b": "vss"},
    "m2": {"kind": "pmosHV", "w": 2.0, "l": 1.0, "ng": 2, "d": "oo", "g": "oo", "s": "vdd", "b": "vdd"},
    "m3": {"kind": "pmosHV", "w": 6.0, "l": 1.0, "ng": 6, "d": "vs", "g": "oo", "s": "vdd", "b": "vdd"},
    "moff": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "oo", "g": "prog", "s": "vdd", "b": "vdd"},
    # START: the OTA's VCG input is cut from VCG and pulled low
    "mpassn": {"kind": "nmosHV", "w": 1.0, "l": 0.6, "d": "vcg", "g": "startb", "s": "vcgo", "b": "vss"},
    "mpassp": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "vcg", "g": "start", "s": "vcgo", "b": "vdd"},
    "mstart": {"kind": "nmosHV", "w": 0.5, "l": 2.0, "d": "vcgo", "g": "start", "s": "vss", "b": "vss"},
    # While START is high the cell's sink current is raised, so a latched VCG comes down to its
    # charge level in well under a microsecond rather than at the 10 nA of mi2.
    "mboost": {"kind": "nmosHV", "w": 10.0, "l": 2.0, "d": "vcg", "g": "tailg", "s": "boost", "b": "vss"},
    "mbooston": {"kind": "nmosHV", "w": 1.0, "l": 0.6, "d": "boost", "g": "start", "s": "vss", "b": "vss"},
    # VCG clamp after the latch: conducts once VCG is a pMOS threshold above VTARG. Its well sits at
    # VCG, so the level is the same for every target, and it is cut off in run mode.
    "mclamp": {"kind": "pmosHV", "w": 4.0, "l": 0.6, "d": "clampd", "g": "vtarg", "s": "vcg", "b": "vcg"},
    "mclampon": {"kind": "nmosHV", "w": 4.0, "l": 0.6, "d": "clampd", "g": "prog", "s": "vss", "b": "vss"},
    # run-mode I1 bias, VB1 pulled to VX in program mode. The diode, its pull-up and the stage that
    # drives both switches sit in the VX domain with the cell's mi1, so I1 does not move with VDD.
    # Driven from VDD, the switch ran as a follower and moved the sink's drain with the supply,
    # which moved the stored VCG by 0.9 mV over 3.0 to 3.6 V at ss_hot. The switch sits above the
    # sink, so that no node floats in program mode.
    "mb1on": {"kind": "nmosHV", "w": 1.0, "l": 0.6, "d": "vb1", "g": "progbx", "s": "b1s", "b": "vss"},
    "mb1sink": {"kind": "nmosHV", "w": 0.5, "l": 4.0, "d": "b1s", "g": "iref", "s": "vss", "b": "vss"},
    "mb1diode": {"kind": "pmosHV", "w": 0.5, "l": 2.0, "d": "vb1", "g": "vb1", "s": "vx", "b": "vx"},
    "mb1off": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "vb1", "g": "progbx", "s": "vx", "b": "vx"},
    # progbx is high in run mode. In program mode a 10 nA sink discharges mprogxcap, so mi1 keeps
    # the cell in its loop until the programmer's current has taken over (mi1 off after 8 us at
    # tt, the full current there after 2 us).
    "mprogxp": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "progbx", "g": "prog", "s": "vx", "b": "vx"},
    "mprogxn": {"kind": "nmosHV", "w": 0.5, "l": 0.6, "d": "progbx", "g": "prog", "s": "progxs", "b": "vss"},
    "mprogxsink": {"kind": "nmosHV", "w": 0.5, "l": 2.0, "d": "progxs", "g": "tailg", "s": "vss", "b": "vss"},
    "mprogxcap": {"kind": "nmosHV", "w": 5.0, "l": 5.0, "d": "vss", "g": "progbx", "s": "vss", "b": "vss"},
    # start inverter
    "mstartp": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "startb", "g": "start", "s": "vdd", "b": "vdd"},
    "mstartn": {"kind": "nmosHV", "w": 0.5, "l": 0.6, "d": "startb", "g": "start", "s": "vss", "b": "vss"},
}


PAIR = ("mina", "minb")
MIRROR = ("m2", "m3")

# pMOS in a VDD well inside an n-tap ring, the VB1 bias in a VX well, nMOS inside a p-tap ring
REGIONS = [
    ("prog_well", "ntap", "vdd", ["mloada", "mloadb", "mloadoff", "moutoff", "mirror", "moff", "mpassp", "mstartp"]),
    ("bias_well", "ntap", "vx", ["mb1diode", "mb1off", "mprogxp"]),
    ("clamp_well", "ntap", "vcg", ["mclamp"]),
    ("prog_ring", "ptap", "vss", ["pair", "mbias", "mtail", "mtailon", "msink", "msinkon", "mdecap", "msteer", "mdump", "mref",
                                  "mpassn", "mstart", "mboost", "mbooston", "mclampon", "mb1sink", "mb1on", "mprogxn",
                                  "mprogxsink", "mprogxcap", "mstartn"]),
]
TRACKS = ["vdd", "vx", "vcg", "vtarg", "prog", "start", "startb", "vcgo", "oa", "om", "oo", "vs", "sink", "sinkd",
          "tail", "taild", "tailg", "iref", "clampd", "boost", "vb1", "b1s", "progbx", "progxs", "vss"]


def schematic():
    return common.schematic(NAME, PORTS, DEVICES)


def _nets(name):
    row = DEVICES[name]
    return tuple(row[terminal] for terminal in ("s", "d", "g"))


def placers(devices: dict = DEVICES) -> dict:
    found = {name: rows.single(name, row) for name, row in devices.items() if name not in PAIR + MIRROR}
    a, b = (devices[name] for name in PAIR)
    found["pair"] = lambda cell, x, y: ccpair.pair(
        cell, PAIR, a["kind"], a["w"], a["l"], a["ng"], (_nets(PAIR[0]), _nets(PAIR[1])), "vss", x, y)
    reference, output = (devices[name] for name in MIRROR)
    found["mirror"] = lambda cell, x, y: mirror.mirror(
        cell, MIRROR, reference["kind"], reference["w"] / reference["ng"], reference["l"],
        (reference["ng"], output["ng"]), (_nets(MIRROR[0]), _nets(MIRROR[1])), "vdd", x, y)
    return found


def layout(devices: dict = DEVICES):
    layout, top = common.new_layout(NAME)
    draw(top, devices)
    return layout, top


def draw(top, devices: dict = DEVICES) -> dict:
    """Draw the block into an empty cell; returns its Metal3 tracks by net."""
    channel, _ = rows.build(top, REGIONS, TRACKS, placers(devices))
    return channel.finish()


def main():
    common.write_block(schematic(), layout()[0], "blocks/programmer.py")


if __name__ == "__main__":
    main()
