import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import spice

SWEEP = "dec 20 0.01 1e9"


@dataclass(frozen=True)
class Loop:
    name: str
    subckt: str
    net: str
    driver: str
    load: str

    @property
    def probe(self):
        return f"{self.net}_probe"


LOOPS = [Loop("prereg", "prereg", "gate", "xota", "xpass"),
         Loop("ptat", "core", "gate_ptat", "xa1", "xmirror"),
         Loop("ctat", "core", "gate_ctat", "xa2", "xmirror")]


class LoopError(RuntimeError):
    pass


@dataclass
class Margin:
    phase_deg: float
    unity_hz: float
    dc_gain_db: float


def logical_lines(text):
    """Lines with their continuations joined, and inline comments dropped."""
    lines, last = [], None
    for line in text.split("\n"):
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip()
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:].strip()
            continue
        if line.strip() and not line.startswith("*"):
            last = len(lines)
        lines.append(line)
    return lines


def nodes(line):
    """The node words of an instance line, between its name and its subcircuit."""
    words = re.split(r"(?i)\s+params:", line)[0].split()
    words = [word for word in words if "=" not in word]
    return words[1:-1]


def subckt_range(lines, name):
    start = [index for index, line in enumerate(lines)
             if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line.strip())]
    if len(start) != 1:
        raise LoopError(f"found {len(start)} definitions of subcircuit {name}")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[index].strip()):
            return start[0], index
    raise LoopError(f"subcircuit {name} has no .ends")


def instance(lines, first, last, name):
    found = [index for index in range(first + 1, last)
             if lines[index].split() and lines[index].split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise LoopError(f"found {len(found)} instances named {name}")
    return found[0]


def insert_probe(text, loop):
    """The netlist with the loop's net renamed on the load's line and a Tian probe across the break."""
    lines = logical_lines(text)
    first, last = subckt_range(lines, loop.subckt)
    inside = " ".join(lines[first:last + 1]).lower()
    if re.search(rf"(?<![\w.]){re.escape(loop.probe.lower())}(?![\w.])", inside):
        raise LoopError(f"net {loop.probe} already exists in {loop.subckt}")

    driver = instance(lines, first, last, loop.driver)
    if loop.net.lower() not in (node.lower() for node in nodes(lines[driver])):
        raise LoopError(f"{loop.driver} does not drive net {loop.net} in {loop.subckt}")

    load = instance(lines, first, last, loop.load)
    words = lines[load].split()
    ends = len(nodes(lines[load])) + 1
    renamed = [loop.probe if 0 < index < ends and word.lower() == loop.net.lower() else word
               for index, word in enumerate(words)]
    if renamed == words:
        raise LoopError(f"{loop.load} is not on net {loop.net} in {loop.subckt}")
    lines[load] = " ".join(renamed)

    # the series source and the shunt current source each carry the ac stimulus in one of the two runs
    lines[last:last] = [f"vprobe_{loop.name} {loop.probe} {loop.net} dc 0 ac 0",
                        f"iprobe_{loop.name} 0 {loop.probe} dc 0 ac 0"]
    return "\n".join(lines).rstrip("\n") + "\n"


def instance_path(texts, top, target):
    """The instance names that lead from subcircuit top down to the one instance of target."""
    bodies = {}
    for text in texts:
        lines = logical_lines(text)
        for line in lines:
            match = re.match(r"(?i)\.subckt\s+(\S+)", line.strip())
            if match:
                first, last = subckt_range(lines, match[1])
                bodies[match[1].lower()] = [line for line in lines[first + 1:last] if re.match(r"(?i)x", line.strip())]

    def walk(name, path, depth):
        if depth > 20:
            raise LoopError(f"subcircuit {name} holds itself")
        found = []
        for line in bodies.get(name, []):
            words = re.split(r"(?i)\s+params:", line)[0].split()
            model = [word for word in words if "=" not in word][-1].lower()
            here = [*path, words[0].lower()]
            if model == target.lower():
                found.append(here)
            elif model in bodies:
                found += walk(model, here, depth + 1)
        return found

    paths = walk(top.lower(), [], 0)
    if len(paths) != 1:
        raise LoopError(f"{top} holds {len(paths)} instances of {target}")
    return paths[0]


def tian(forward, returned):
    """Loop gain from the voltage of the load side with the series source driven, and the current through the
    series source towards the load with the shunt source driven."""
    total = forward + returned
    return -total / (1 + total)


def margin(frequency, gain):
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopError("the loop gain needs one value at each of three or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies are not positive and rising")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {20 * np.log10(magnitude[0]):.1f} dB at {frequency[0]:g} Hz "
                        "and never crosses unity from above")
    if gain[0].real <= 0:
        raise LoopError(f"the loop gain has a phase of {np.degrees(np.angle(gain[0])):.0f} degrees at "
                        f"{frequency[0]:g} Hz, so the feedback is positive or the probe is reversed")

    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise LoopError(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")
    if len(falls) > 1:
        crossings = ", ".join(f"{frequency[index]:.3g}" for index in falls)
        raise LoopError(f"the loop gain falls through unity {len(falls)} times (near {crossings} Hz), "
                        "so the phase margin is ambiguous")

    # interpolate on log frequency, log magnitude and the unwrapped phase
    index = falls[0]
    log_frequency = np.log10(frequency[index:index + 2])
    log_magnitude = np.log10(magnitude[index:index + 2])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    phase = np.degrees(np.unwrap(np.angle(gain)))[index:index + 2]
    return Margin(phase_deg=180 + phase[0] + share * (phase[1] - phase[0]),
                  unity_hz=10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0])),
                  dc_gain_db=20 * np.log10(magnitude[0]))


def deck(folder, header, netlist, root, temp=27.0):
    folder = Path(folder)
    sources = {name: root / "circuits" / f"{name}.spice" for name in spice.UPPER_LEVELS}
    texts = {}
    for name, path in sources.items():
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing")
        texts[name] = path.read_text(errors="replace")

    upper = dict(sources)
    copies = {}
    for loop in LOOPS:
        copies[loop.subckt] = insert_probe(copies.get(loop.subckt, texts[loop.subckt]), loop)
    for name, text in copies.items():
        upper[name] = folder / f"{name}_probed.spice"
        upper[name].write_text(text)

    paths = {loop.name: ".".join(["xdut", *instance_path(texts.values(), "ladref", loop.subckt)]) for loop in LOOPS}
    lines = ["* LADREF loop gains by Tian's method", *spice.includes(header, netlist, upper),
             *spice.fixture(spice.LEVEL_CENTRE, spice.SLOPE_CENTRE, temp=temp), *spice.SOLVER, ".control",
             "set wr_vecnames",
             "set wr_singlescale", *operating_point("first")]
    for loop in LOOPS:
        voltage, current = f"v.{paths[loop.name]}.vprobe_{loop.name}", f"i.{paths[loop.name]}.iprobe_{loop.name}"
        lines += [f"alter {voltage} acmag = 1", f"ac {SWEEP}",
                  f"wrdata loop_{loop.name}_forward.txt v({paths[loop.name]}.{loop.probe})",
                  f"alter {voltage} acmag = 0", f"alter {current} acmag = 1", f"ac {SWEEP}",
                  f"wrdata loop_{loop.name}_returned.txt {voltage}#branch", f"alter {current} acmag = 0"]
    lines += [*operating_point("last"), ".endc", ".end"]
    path = folder / "loops.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, paths


def operating_point(name):
    return ["op", f"let vref_{name} = v(vref)", f"let vreg_{name} = v(xdut.vreg)", f"print vref_{name} vreg_{name}"]


def measure(folder, paths, log_text):
    # every ac analysis solves its operating point again, so the op before and after all six must agree
    op = spice.read_values(log_text, ["vref_first", "vreg_first", "vref_last", "vreg_last"])
    for name in ("first", "last"):
        problems = spice.outside_windows(op[f"vref_{name}"], op[f"vreg_{name}"])
        if problems:
            raise LoopError(f"not the working operating point in the {name} op: " + " and ".join(problems))
    if abs(op["vref_first"] - op["vref_last"]) > 1e-4 or abs(op["vreg_first"] - op["vreg_last"]) > 1e-3:
        raise LoopError(f"the operating point moved from VREF {op['vref_first']:.4f} V, VREG {op['vreg_first']:.4f} V "
                        f"to {op['vref_last']:.4f} V, {op['vreg_last']:.4f} V")

    margins = {}
    for loop in LOOPS:
        node = f"v({paths[loop.name]}.{loop.probe})"
        branch = f"v.{paths[loop.name]}.vprobe_{loop.name}#branch"
        frequency, forward = spice.read_table(Path(folder) / f"loop_{loop.name}_forward.txt", [node], True)
        again, returned = spice.read_table(Path(folder) / f"loop_{loop.name}_returned.txt", [branch], True)
        if frequency.shape != again.shape or not np.allclose(frequency, again):
            raise LoopError(f"the two runs of loop {loop.name} have other frequencies")
        # the branch current runs from the load side to the driver, so its negative flows towards the load
        try:
            margins[loop.name] = margin(frequency, tian(forward[node], -returned[branch]))
        except LoopError as error:
            raise LoopError(f"loop {loop.name}: {error}") from None
    return margins


def main():
    try:
        folder = Path(spice.setting("SIGNOFF_DIR"))
        temp = spice.number(spice.setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        path, paths = deck(folder, spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST"), Path.cwd(), temp)
        text = spice.run(path, folder / "loops.log")
        if spice.transient_op(text):
            print("loops: the operating point needed the transient fallback", file=sys.stderr)
        margins = measure(folder, paths, text)
    except (spice.SpiceError, LoopError) as error:
        print(f"error: loops: {error}", file=sys.stderr)
        return 1

    for name, found in margins.items():
        print(f"pm_{name}_deg = {found.phase_deg:.4g}")
        print(f"ugf_{name}_khz = {found.unity_hz / 1e3:.4g}")
        print(f"dc_gain_{name}_db = {found.dc_gain_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
