#!/usr/bin/env python3
"""Write circuits/core_trim.spice, the level and slope trim of the LADREF core."""

from collections import namedtuple
from pathlib import Path

TRIM_L = "10u"
LEVEL_UNIT_W = "2.94u"
COMPANION_UNIT_W = "1.91u"
SLOPE_UNIT_W = "1.17u"

SWITCH = "w=100u l=0.45u ng=10"
CLAMP = "w=1u l=1u ng=1"
KEEPER = "w=0.3u l=5u ng=1"
FIRST_N = "w=0.5u l=1u ng=1"
FIRST_P = "w=0.5u l=1u ng=1"
SECOND_N = "w=0.5u l=0.45u ng=1"
SECOND_P = "w=1u l=0.45u ng=1"
DRIVER_N = "w=1u l=0.45u ng=1"
DRIVER_P = "w=2u l=0.45u ng=1"

OUTPUT = Path(__file__).with_name("core_trim.spice")

PORTS = ("VREG VSS ZT RT TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 "
         "TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0")

# trim bits in input-stage order, each with the pin that drives it
BITS = [
    ("level0", "TRIM_LEVEL0"),
    ("level1", "TRIM_LEVEL1"),
    ("level2", "TRIM_LEVEL2"),
    ("level3", "TRIM_LEVEL3"),
    ("level4", "TRIM_LEVEL4"),
    ("slope0", "TRIM_SLOPE0"),
    ("slope1", "TRIM_SLOPE1"),
    ("slope2", "TRIM_SLOPE2"),
    ("slope3", "TRIM_SLOPE3"),
]

# each string runs from VSS up to its port, with its rows of units in order
String = namedtuple("String", "name port title rows")
STRINGS = [
    String("rt", "RT", "r_out trim string, level segments at the ground end", ["level", "companion"]),
    String("zt", "ZT", "r2 trim string", ["slope"]),
]

# segments from the ground end of each string, each with the bit whose stage drives its switch gate
Segment = namedtuple("Segment", "name string row units width bit reason")
SEGMENTS = [
    Segment("level0", "rt", "level", 1, LEVEL_UNIT_W, "level0", "near 905 Ohm, R_out / 600"),
    Segment("level1", "rt", "level", 2, LEVEL_UNIT_W, "level1", None),
    Segment("level2", "rt", "level", 4, LEVEL_UNIT_W, "level2", None),
    Segment("level3", "rt", "level", 8, LEVEL_UNIT_W, "level3", None),
    Segment("level4", "rt", "level", 16, LEVEL_UNIT_W, "level4", None),
    Segment("companion0", "rt", "companion", 1, COMPANION_UNIT_W, "slope0",
            "near 1.39 kOhm, cancels the level shift of a slope step"),
    Segment("companion1", "rt", "companion", 2, COMPANION_UNIT_W, "slope1", None),
    Segment("companion2", "rt", "companion", 4, COMPANION_UNIT_W, "slope2", None),
    Segment("companion3", "rt", "companion", 8, COMPANION_UNIT_W, "slope3", None),
    Segment("slope0", "zt", "slope", 1, SLOPE_UNIT_W, "slope0", "near 2.26 kOhm, 0.48 % of R2"),
    Segment("slope1", "zt", "slope", 2, SLOPE_UNIT_W, "slope1", None),
    Segment("slope2", "zt", "slope", 4, SLOPE_UNIT_W, "slope2", None),
    Segment("slope3", "zt", "slope", 8, SLOPE_UNIT_W, "slope3", None),
]


def string_segments(string):
    return [segment for segment in SEGMENTS if segment.string == string.name]


def taps(string):
    """Nodes of a string from VSS to its port, one more than its segments."""
    count = len(string_segments(string))
    return ["VSS"] + [f"{string.name}_tap{i}" for i in range(1, count)] + [string.port]


def unit_nodes(segment, top, bottom):
    """Nodes of a segment's units in series, from its upper tap down."""
    return [top] + [f"{segment.name}_{i}" for i in range(1, segment.units)] + [bottom]


def row_width(row):
    return next(segment.width for segment in SEGMENTS if segment.row == row)


def gate(bit):
    return f"{bit}_gate"


def nmos(name, drain, gate, source, size):
    return f"X{name} {drain} {gate} {source} VSS sg13_hv_nmos {size}"


def pmos(name, drain, gate, source, size):
    return f"X{name} {drain} {gate} {source} VREG sg13_hv_pmos {size}"


def rppd(name, plus, minus, width):
    return f"X{name} {plus} {minus} VSS rppd w={width} l={TRIM_L} b=0"


def input_stage(bit, pin, explain):
    """Clamp, keeper and three inverters from a trim pin to the switch gate."""
    upper = bit.upper()
    clamp, bar, value, driven = (f"{bit}_{n}" for n in ("clamp", "bar", "bit", "gate"))
    devices = [
        ("gate on VREG holds the inner node below VREG, 1 um long for up to 1.75 V drain to source",
         nmos(f"{upper}_CLAMP", pin, "VREG", clamp, CLAMP)),
        ("0.3/5 um keeper, weak enough for the clamp to pull the node down",
         pmos(f"{upper}_KEEPER", clamp, bar, "VREG", KEEPER)),
        ("0.5/1 um pair trips near 0.85 V, between a 0.4 V low and the clamped high near 1 V",
         nmos(f"{upper}_INV1N", bar, clamp, "VSS", FIRST_N)),
        (None, pmos(f"{upper}_INV1P", bar, clamp, "VREG", FIRST_P)),
        ("small buffer, light load on the keeper gate",
         nmos(f"{upper}_INV2N", value, bar, "VSS", SECOND_N)),
        (None, pmos(f"{upper}_INV2P", value, bar, "VREG", SECOND_P)),
        ("driver for up to two switch gates",
         nmos(f"{upper}_INV3N", driven, value, "VSS", DRIVER_N)),
        (None, pmos(f"{upper}_INV3P", driven, value, "VREG", DRIVER_P)),
    ]
    lines = [f"* {bit} input"]
    for reason, line in devices:
        if explain and reason:
            lines.append(f"* {reason}")
        lines.append(line)
    return lines


def segment_lines(segment, top, bottom):
    """Binary segment of units in series, with an NMOS switch across it."""
    nodes = unit_nodes(segment, top, bottom)
    lines = ["", f"* {segment.name}, {segment.units} unit" + ("s" if segment.units > 1 else "")]
    if segment.reason:
        lines.append(f"* {segment.reason}")
    for i in range(segment.units):
        lines.append(rppd(f"{segment.name.upper()}_{i + 1}", nodes[i], nodes[i + 1], segment.width))
    if segment.reason:
        lines.append("* 100 um wide, at most 22 Ohm with its gate at VREG at every corner")
    lines.append(nmos(f"{segment.name.upper()}_SWITCH", top, gate(segment.bit), bottom, SWITCH))
    return lines


def dummies(row):
    return [rppd(f"{row.upper()}_DUMMY{i}", "VSS", "VSS", row_width(row)) for i in (1, 2)]


def netlist():
    lines = [
        "* generated by circuits/gen_core_trim.py, edit the script and run it again",
        "",
        f".subckt core_trim {PORTS}",
        "",
        "* a switch conducts while its bit is 0, so a bit at 1 puts its segment in series",
        "* every trim unit is 10 um long, so the three trim units share one TC",
        "",
    ]
    for string in STRINGS:
        nodes = taps(string)
        if lines[-1]:
            lines.append("")
        lines.append(f"* {string.title}")
        for i, segment in enumerate(string_segments(string)):
            lines += segment_lines(segment, nodes[i + 1], nodes[i])
        lines += ["", "* end dummies"]
        for row in string.rows:
            lines += dummies(row)

    for bit, pin in BITS:
        lines += [""] + input_stage(bit, pin, bit == BITS[0][0])

    lines += ["", ".ends core_trim"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
