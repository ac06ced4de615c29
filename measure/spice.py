import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

VREF_WINDOW = (1.10, 1.30)
VREG_WINDOW = (1.85, 2.15)
LEVEL_PINS = [f"trim_level{bit}" for bit in (4, 3, 2, 1, 0)]
SLOPE_PINS = [f"trim_slope{bit}" for bit in (3, 2, 1, 0)]
UPPER_LEVELS = ("core", "prereg", "ladref")
GUESS = Path(__file__).resolve().parent.parent / "benches" / "guess.inc"
LEVEL_CENTRE, SLOPE_CENTRE = 16, 8
# guessed nodes that sit a V_BE above VSS, and the V_BE slope that moves them off their 27 C guess
DIODE_NODES = ("xdut.xcore.x", "xdut.xcore.y", "xdut.xcore.z", "xdut.xcore.yq")
VBE_SLOPE = -1.7e-3

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|(error|fatal)\s*:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|is not a valid|unable to open|cannot open|could not find|unknown subckt|"
    r"not available or has zero length|too (few|many) parameters|^\s*undefined parameter|circuit not parsed|"
    r"no circuit loaded|doanalyses:", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def check(text, where):
    found = errors(text)
    if found:
        raise SpiceError(f"ngspice failed in {where}: {found[0]}")


def transient_op(text):
    return bool(re.search(r"transient op", text, re.I))


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{what} is {value}")
    return value


def read_values(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise SpiceError(f"ngspice printed no value of {name}")
        values[name] = number(found[-1], name)
    return values


def read_table(path, names, complex_values=False):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path.name} holds no data")

    header = [word.lower() for word in lines[0].split()]
    wanted = [name.lower() for name in names for _ in range(2 if complex_values else 1)]
    if header[1:] != wanted:
        raise SpiceError(f"{path.name} holds {' '.join(header[1:])}, not {' '.join(wanted)}")

    rows = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SpiceError(f"{path.name} line {count} is garbled: '{line.strip()[:80]}'")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds a value that is not finite")

    columns = {}
    for index, name in enumerate(names):
        if complex_values:
            columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            columns[name] = data[:, 1 + index]
    return data[:, 0], columns


def run(deck, log):
    deck, log = Path(deck), Path(log)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from None
    log.write_text(done.stdout)
    check(done.stdout, deck.name)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck.name}")
    return done.stdout


class Session:
    """ngspice in pipe mode, so that one parsed circuit serves a whole search."""

    def __init__(self, deck, log):
        deck = Path(deck)
        self.log = open(log, "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            errors="replace")
        except OSError as error:
            self.log.close()
            raise SpiceError(f"ngspice did not start: {error}") from None
        try:
            self.command(["set noaskquit", "set wr_vecnames", "set wr_singlescale"], f"loading {deck.name}")
        except SpiceError:
            self.close()
            raise

    def command(self, lines, where):
        # every batch ends with an echo of a fresh mark, so the reply is complete once the mark comes back
        self.count += 1
        mark = f"batch_done_{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"ngspice has ended before {where}") from None

        reply = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            reply.append(line)
        else:
            self.log.write("".join(reply))
            raise SpiceError(f"ngspice ended during {where}")
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        check(text, where)
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.process.wait()
        self.log.write(rest)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def bits(code, width):
    if not 0 <= code < 1 << width:
        raise SpiceError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def code_lines(level, slope, high):
    """Control lines that set every trim pin's source to 0 or high for a pair of codes."""
    pins = LEVEL_PINS + SLOPE_PINS
    return [f"alter v{pin} dc = {high if bit else 0}" for pin, bit in zip(pins, bits(level, 5) + bits(slope, 4))]


def fixture(level, slope, high="{vdd}", temp=27.0, model=None, pd="0"):
    """The testbench around xdut, with each trim pin fed from its own source and a guess for temp.

    PD is on the node pd, VSS unless a test names another. With a model card's name, the device is the
    Verilog-A model (ndut) and needs no guess."""
    pins = LEVEL_PINS + SLOPE_PINS
    name, cell = ("ndut", model) if model else ("xdut", "ladref")
    device = f"{name} vdd 0 vref vptat {pd} {' '.join(pins)} {cell}"
    lines = ["vsupply supply 0 dc {vdd}", "rsupply supply vdd 1", device, "cload vref 0 5p", "cloadptat vptat 0 5p"]
    for pin, bit in zip(pins, bits(level, 5) + bits(slope, 4)):
        lines += [f"v{pin} {pin}_drive 0 dc {high if bit else 0}", f"r{pin} {pin}_drive {pin} 10k"]
    if model:
        return lines

    # a starting guess only, the one the psrr deck uses; every operating point is still held to the windows
    guess = [line for line in GUESS.read_text().splitlines() if line.startswith(".nodeset")]
    if not guess:
        raise SpiceError(f"{GUESS} holds no .nodeset line")

    # the 27 C guess put 0.1 V too much on the 576 diodes of core_npn at 85 C, where the extracted npn13G2's
    # self-heating ran away in the first Newton steps and the operating point fell back to a transient
    def follow(match):
        value = float(match[2])
        if match[1].lower() in DIODE_NODES:
            value += VBE_SLOPE * (temp - 27.0)
        return f"v({match[1]})={value:.4g}"

    return lines + [re.sub(rf"v\(([^)]+)\)=({NUMBER})", follow, line) for line in guess]


def includes(header, netlist, upper):
    """The corner's models, the leaf cells and the upper levels, in that order."""
    files = [header, netlist, *(upper[name] for name in UPPER_LEVELS)]
    return [f'.include "{Path(file).resolve()}"' for file in files]


# KLU in place of ngspice's default Sparse solver in the trim and model sessions: at tt the trim search took 335 s in
# place of 396 s with the same codes and its TC within 0.005 ppm/C, and the model bench 390 s in place of 437 s.
# the loop bench's eight operating points and six ac sweeps took 129 s in place of 199 s at tt for both supplies,
# with the same margins and crossings to the printed digits (two signoff sim runs side by side)
SOLVER = ["* KLU solver, for time", ".option klu"]


def circuit_deck(path, title, header, netlist, root, extra=()):
    """A deck of the whole circuit in the testbench, with the corner's models and the leaves from signoff."""
    upper = {name: Path(root) / "circuits" / f"{name}.spice" for name in UPPER_LEVELS}
    for file in upper.values():
        if not file.is_file():
            raise SpiceError(f"{file} is missing")
    lines = [f"* {title}", *includes(header, netlist, upper), *fixture(LEVEL_CENTRE, SLOPE_CENTRE), *SOLVER, *extra, ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def outside_windows(vref, vreg):
    problems = []
    if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
        problems.append(f"VREF {vref:.4f} V outside {VREF_WINDOW[0]:.2f} to {VREF_WINDOW[1]:.2f} V")
    if not VREG_WINDOW[0] <= vreg <= VREG_WINDOW[1]:
        problems.append(f"VREG {vreg:.4f} V outside {VREG_WINDOW[0]:.2f} to {VREG_WINDOW[1]:.2f} V")
    return problems
