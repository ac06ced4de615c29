import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["prereg_bias", "prereg_ota", "prereg_pass", "core_npn", "core_amp", "core_mirror", "core_curv", "core_res",
         "core_trim", "core_start", "pd_drive"]
UPPER_LEVELS = ["ladref", "prereg", "core"]
# the leaves that the whole circuit simulates from their layout, and where each netlist comes from
SELFT0 = ["core_npn", "core_curv"]
EXTRACTED = ["core_res", "core_trim"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rppd", "rhigh", "rsil",
               "cap_cmim", "cap_rfcmim"}
# core_amp holds A1 and A2, so its copy takes one switch a device and each instance sets its own
SHARED = {"core_amp": ("core", ("xa1", "xa2"))}
WHOLE, NONE = "whole", "none"
NONE_SAMPLES = 3
NONE_LIMIT_UV = 0.05
# largest difference between the operating point and the transient on one sample
TRANSIENT_MATCH_UV = 5.0
FIGURE = "vref_uv"


class GroupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Select:
    cell: str
    devices: str = ".*"
    amp: str = ""


@dataclass(frozen=True)
class Group:
    name: str
    about: str
    selects: tuple


def group(name, about, *selects):
    return Group(name, about, tuple(selects))


TOP = [
    group("npn", "core_npn, npn13G2 units of Q1, Q2 and dummies", Select("core_npn")),
    group("curv", "core_curv", Select("core_curv")),
    group("a1", "A1, core_amp xa1", Select("core_amp", amp="xa1")),
    group("a2", "A2, core_amp xa2", Select("core_amp", amp="xa2")),
    group("mirror", "core_mirror, masters, copies and cascodes", Select("core_mirror")),
    group("res", "core_res", Select("core_res")),
    group("trim", "core_trim", Select("core_trim")),
    group("prereg", "prereg_bias, prereg_ota, prereg_pass and pd_drive",
          Select("prereg_bias"), Select("prereg_ota"), Select("prereg_pass"), Select("pd_drive")),
    group("start", "core_start", Select("core_start")),
]

PARTS = {
    "mirror": [
        group("ptat_master", "PTAT master and its driver", Select("core_mirror", r"xnp|xrp|xmp[abc][123]")),
        group("copy_x", "PTAT copy into X (Q1)", Select("core_mirror", r"xx[abc][123]")),
        group("copy_y", "PTAT copy into Y (R1, Q2)", Select("core_mirror", r"xy[abc][123]")),
        group("ptat_out", "PTAT copy into VREF", Select("core_mirror", r"xp[abc][123]")),
        group("ptat_vptat", "PTAT copy into VPTAT (R_PTAT)", Select("core_mirror", r"xt[abc][123]")),
        group("copy_q3", "PTAT copy into Q3", Select("core_mirror", r"xq3[ab]")),
        group("ctat_master", "CTAT master and its driver", Select("core_mirror", r"xnc|xrc|xmc[abc][123]")),
        group("copy_z", "CTAT copy into Z (R2)", Select("core_mirror", r"xz[abc][123]")),
        group("ctat_out", "CTAT copy into VREF", Select("core_mirror", r"xc[abc][123]")),
        group("copy_q4", "CTAT copy into Q4", Select("core_mirror", r"xq4[ab]")),
        group("cascodes", "cascodes and their bias", Select("core_mirror", r"x[xypzct]c|xq[34]c|xcb|xnb|xrb")),
        group("holds", "power-down holds", Select("core_mirror", r"xh(gp|gc|cp)")),
    ],
    "a1": [
        group("a1_pair", "A1 input pair", Select("core_amp", r"xin[12]", "xa1")),
        group("a1_load", "A1 mirror load with degeneration", Select("core_amp", r"xmir[12]_\d+|xdeg[12]_\d+", "xa1")),
        group("a1_stage2", "A1 second stage and compensation", Select("core_amp", r"xcs_\d+|xcc|xrz", "xa1")),
        group("a1_copies", "A1 tail and load copies", Select("core_amp", r"xtail|xload", "xa1")),
        group("a1_well", "A1 well filter and its precharge switch", Select("core_amp", r"xrwell|xcwell|xwsw", "xa1")),
    ],
}


def every_group():
    return [*TOP, *(part for parts in PARTS.values() for part in parts)]


# netlist text

def split_comment(line):
    match = re.search(r"\s[;$]", line)
    if match:
        return line[:match.start()], line[match.start():]
    return line, ""


def device_model(line):
    """The kit model of an instance line, or None for a line that is no kit device."""
    body, _ = split_comment(line)
    words = body.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or plain[-1].lower() not in KIT_DEVICES:
        return None
    return plain[-1].lower()


def subckt_bodies(text):
    """Each subcircuit's line range (.subckt line, .ends line) by lower-case name."""
    lines = text.split("\n")
    bodies, start, name = {}, None, None
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise GroupError(f"line {index + 1} continues the line before it, which the copies do not handle")
        match = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if match:
            if start is not None:
                raise GroupError(f"subcircuit {match[1]} starts inside {name}")
            start, name = index, match[1].lower()
        elif re.match(r"(?i)\s*\.ends\b", line):
            if start is None:
                raise GroupError(f"line {index + 1} ends no subcircuit")
            bodies[name] = (start, index)
            start = None
    if start is not None:
        raise GroupError(f"subcircuit {name} has no .ends")
    return lines, bodies


def devices(text, cell):
    """Instance names of the kit devices in one cell's netlist, in order."""
    lines, bodies = subckt_bodies(text)
    if cell.lower() not in bodies:
        raise GroupError(f"the netlist holds no subcircuit {cell}")
    first, last = bodies[cell.lower()]
    names = [lines[index].split()[0].lower() for index in range(first + 1, last) if device_model(lines[index])]
    if not names:
        raise GroupError(f"{cell} holds no kit device")
    if len(set(names)) != len(names):
        raise GroupError(f"{cell} names a device twice")
    return names


def with_switches(text, cell, switch):
    """The netlist with switch(device) appended to every kit device of cell, ahead of any comment.

    switch returns None to leave the device as it is."""
    lines, bodies = subckt_bodies(text)
    first, last = bodies[cell.lower()]
    for index in range(first + 1, last):
        if not device_model(lines[index]):
            continue
        body, comment = split_comment(lines[index])
        if re.search(r"(?i)\bmm_ok\s*=", body):
            raise GroupError(f"{cell} line {index + 1} already sets mm_ok")
        value = switch(body.split()[0].lower())
        if value is not None:
            lines[index] = f"{body.rstrip()} mm_ok={value}{comment}"
    return "\n".join(lines)


def switch_name(device):
    return f"mm_{device}"


def plain_copy(text, cell, varied):
    return with_switches(text, cell, lambda device: None if device in varied else 0)


def shared_copy(text, cell):
    """The shared cell with each device's mismatch on a parameter of its own, off unless an instance sets it."""
    names = devices(text, cell)
    text = with_switches(text, cell, lambda device: "{" + switch_name(device) + "}")
    lines, bodies = subckt_bodies(text)
    first, _ = bodies[cell.lower()]
    body, comment = split_comment(lines[first])
    lines[first] = body.rstrip() + " " + " ".join(f"{switch_name(name)}=0" for name in names) + comment
    return "\n".join(lines)


def upper_copy(text, parent, instances):
    """The upper level with the shared cell's switches set on each of its instances: {instance: [device]}."""
    lines, bodies = subckt_bodies(text)
    first, last = bodies[parent.lower()]
    found = set()
    for index in range(first + 1, last):
        body, comment = split_comment(lines[index])
        words = body.split()
        if words and words[0].lower() in instances:
            found.add(words[0].lower())
            on = " ".join(f"{switch_name(device)}=1" for device in instances[words[0].lower()])
            lines[index] = f"{body.rstrip()} {on}{comment}".replace("  ", " ") if on else lines[index]
    missing = set(instances) - found
    if missing:
        raise GroupError(f"{parent} holds no instance {', '.join(sorted(missing))}")
    return "\n".join(lines)


# groups over the device inventory

def inventory(sources):
    """Every (cell, amp, device) of the leaves, with amp set only for the shared cell."""
    items = []
    for cell in CELLS:
        names = devices(sources[cell], cell)
        amps = SHARED[cell][1] if cell in SHARED else ("",)
        items += [(cell, amp, name) for amp in amps for name in names]
    return items


def members(entry, items):
    chosen = set()
    for select in entry.selects:
        if select.cell not in CELLS:
            raise GroupError(f"group {entry.name} names cell {select.cell}, which is no leaf")
        if (select.cell in SHARED) != bool(select.amp):
            raise GroupError(f"group {entry.name} must name an instance of {select.cell} exactly when it is shared")
        pattern = re.compile(select.devices, re.I)
        hits = {item for item in items if item[0] == select.cell and item[1] == select.amp
                and pattern.fullmatch(item[2])}
        if not hits:
            raise GroupError(f"group {entry.name} selects no device of {select.cell}")
        chosen |= hits
    return chosen


def check_partition(parent, parts, everything):
    """parts must cover everything once; parent names the whole in the message."""
    seen = {}
    for name, chosen in parts.items():
        for item in chosen:
            if item in seen:
                raise GroupError(f"{item[0]} {item[1]} {item[2]} is in both {seen[item]} and {name}".replace("  ", " "))
            seen[item] = name
    left = sorted(everything - set(seen))
    if left:
        cell, amp, device = left[0]
        raise GroupError(f"{len(left)} devices of {parent} are in no group, the first {cell} {amp} {device}"
                         .replace("  ", " "))


def varied_sets(sources):
    items = set(inventory(sources))
    sets = {entry.name: members(entry, items) for entry in every_group()}
    check_partition("the circuit", {entry.name: sets[entry.name] for entry in TOP}, items)
    for parent, parts in PARTS.items():
        check_partition(parent, {part.name: sets[part.name] for part in parts}, sets[parent])
    sets[WHOLE] = items
    sets[NONE] = set()
    return sets


# copies for one group

def sources():
    paths = {cell: ROOT / "circuits" / f"{cell}.spice" for cell in CELLS}
    paths.update({cell: ROOT / "build" / "selft0" / f"{cell}.spice" for cell in SELFT0})
    return paths


def read_sources(paths, extracted):
    texts = {}
    for cell in CELLS:
        path = extracted / f"{cell}.spice" if cell in EXTRACTED else paths[cell]
        if not path.is_file():
            raise GroupError(f"{path} is missing")
        texts[cell] = path.read_text()
    return texts


def deck_copy(text, folder, quiet_load):
    """The bench deck with the upper levels taken from folder, and the bench's own load switched off if asked."""
    lines = text.split("\n")
    for level in UPPER_LEVELS:
        pattern = re.compile(rf"(?i)^\.include\s+circuits/{level}\.spice\s*$")
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise GroupError(f"the deck includes circuits/{level}.spice {len(hits)} times")
        lines[hits[0]] = f".include {folder / f'{level}.spice'}"
    if quiet_load:
        hits = [index for index, line in enumerate(lines) if device_model(line)]
        for index in hits:
            body, comment = split_comment(lines[index])
            lines[index] = f"{body.rstrip()} mm_ok=0{comment}"
    return "\n".join(lines)


def transient_deck(text):
    """The reference bench with the output also printed in microvolts from 1.2 V."""
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1 or not any(re.match(r"(?i)\s*meas\s+tran\s+vref_v\b", line) for line in lines):
        raise GroupError("the transient deck has no single .endc after a vref_v measure")
    lines[ends[0]:ends[0]] = ["let vref_uv = 1e6 * (vref_v - 1.2)", 'echo "vref_uv = $&vref_uv"']
    return "\n".join(lines)


def config_text(folder, deck):
    relative = folder.relative_to(ROOT)
    netlists = "".join(f'\n[[cell]]\nname = "{cell}"\nnetlist = "{relative}/{{cell}}.spice"\n'
                       for cell in [*SELFT0, *EXTRACTED])
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    return (f'# written by measure/sigma_groups.py\n'
            f'include = ["signoff/corners.toml", "signoff/include/spice.toml"]\n'
            f'kind = "models"\n\n[models]\nno_liberty = "a copy of the whole circuit for one mismatch group"\n\n'
            f'[library]\ncells = [{cells}]\nschematic = "{relative}/{{cell}}.spice"\n{netlists}\n'
            f'[[bench]]\nname = "mismatch"\ndeck = "{relative}/{deck.name}"\n')


def write_group(folder, name, varied, texts, deck_text, deck_name):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        if cell in SHARED:
            copy = shared_copy(texts[cell], cell)
        else:
            copy = plain_copy(texts[cell], cell, {device for owner, _, device in varied if owner == cell})
        (folder / f"{cell}.spice").write_text(copy)

    upper = {level: (ROOT / "circuits" / f"{level}.spice").read_text() for level in UPPER_LEVELS}
    for cell, (parent, amps) in SHARED.items():
        instances = {amp: sorted(device for owner, which, device in varied if owner == cell and which == amp)
                     for amp in amps}
        upper[parent] = upper_copy(upper[parent], parent, instances)
    for level, text in upper.items():
        (folder / f"{level}.spice").write_text(text)

    deck = folder / deck_name
    deck.write_text(deck_copy(deck_text, folder, quiet_load=name != WHOLE))
    config = folder / "config.toml"
    config.write_text(config_text(folder, deck))
    return config


# runs and their figures

def sample_values(folder, samples):
    """VREF of each sample in microvolts from 1.2 V, read from signoff's run folders."""
    values = []
    for sample in range(1, samples + 1):
        log = folder / f"tt_sample_{sample}" / "run.log"
        if not log.is_file():
            raise GroupError(f"{log} is missing")
        deck = log.with_name("run.sp")
        if not deck.is_file() or not re.search(rf"(?im)^\.option\s+seed={sample}\s", deck.read_text(errors="replace")):
            raise GroupError(f"{deck} does not run with seed {sample}")
        text = log.read_text(errors="replace")
        spice.check(text, str(log))
        found = re.findall(rf"(?m)^\s*{FIGURE}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise GroupError(f"{log} prints {FIGURE} {len(found)} times")
        values.append(spice.number(found[0], f"{FIGURE} of sample {sample}"))
    return values


def simulate(config, out, samples, jobs):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "mismatch", "--corner", "tt", "--samples",
               str(samples), "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    (out.parent / "signoff.log").write_text(" ".join(command) + "\n" + done.stdout)
    if done.returncode != 0:
        raise GroupError(f"signoff sim exited with {done.returncode} on {config}")


def sigma_mv(values_uv):
    values = np.asarray(values_uv, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise GroupError("a sigma needs two or more samples")
    if not np.all(np.isfinite(values)):
        raise GroupError("a sample is not finite")
    return float(np.std(values, ddof=1)) / 1000.0


def square_error(square, samples):
    """One standard error of a variance estimated from samples values."""
    return square * math.sqrt(2.0 / (samples - 1))


@dataclass
class Row:
    name: str
    about: str
    samples: int
    sigma: float

    @property
    def square(self):
        return self.sigma ** 2

    @property
    def error(self):
        return square_error(self.square, self.samples)


def budget(rows, whole):
    """Sum of the squares of rows, the residue of whole against it, and the residue's standard error."""
    total = sum(row.square for row in rows)
    error = math.sqrt(sum(row.error ** 2 for row in rows) + whole.error ** 2)
    return total, whole.square - total, error


def ranked(rows):
    return sorted(rows, key=lambda row: (-row.square, row.name))


def table(title, rows, whole, whole_label):
    total, residue, error = budget(rows, whole)
    lines = [title, f"{'group':<13} {'samples':>7} {'sigma mV':>9} {'sigma2 mV2':>11} {'+-':>6} {'share':>6}  about"]
    for row in ranked(rows):
        share = 100.0 * row.square / whole.square if whole.square > 0 else float("nan")
        lines.append(f"{row.name:<13} {row.samples:>7d} {row.sigma:>9.3f} {row.square:>11.3f} {row.error:>6.2f} "
                     f"{share:>5.1f}%  {row.about}")
    lines += [f"{'sum of squares':<21} {math.sqrt(total):>9.3f} {total:>11.3f}",
              f"{whole_label:<13} {whole.samples:>7d} {whole.sigma:>9.3f} {whole.square:>11.3f} {whole.error:>6.2f}",
              f"{'residue':<21} {'':>9} {residue:>11.3f} {error:>6.2f}  {whole_label} minus the sum of squares"]
    return lines


def transient_lines(op_uv, tran_uv):
    if len(op_uv) != len(tran_uv):
        raise GroupError(f"{len(op_uv)} operating points against {len(tran_uv)} transients")
    differences = np.asarray(op_uv, dtype=float) - np.asarray(tran_uv, dtype=float)
    worst = int(np.argmax(np.abs(differences)))
    lines = ["operating point against the transient reference (benches/mismatch.sp), every group varied",
             f"samples {len(op_uv)}, largest difference {differences[worst]:+.2f} uV in sample {worst + 1}, "
             f"mean {np.mean(differences):+.2f} uV, bound {TRANSIENT_MATCH_UV:.0f} uV",
             f"sigma {sigma_mv(op_uv):.4f} mV on the operating point, {sigma_mv(tran_uv):.4f} mV on the transient"]
    return lines, float(abs(differences[worst]))


def report(values, about_run, transient=None):
    rows = {entry.name: Row(entry.name, entry.about, len(values[entry.name]), sigma_mv(values[entry.name]))
            for entry in every_group()}
    whole = Row(WHOLE, "every group varied", len(values[WHOLE]), sigma_mv(values[WHOLE]))
    lines = [*about_run, ""]
    lines += table("every group against the whole circuit", [rows[entry.name] for entry in TOP], whole,
                   "whole")
    for parent, parts in PARTS.items():
        lines += ["", *table(f"parts of {parent}", [rows[part.name] for part in parts], rows[parent], parent)]
    nothing = sigma_mv(values[NONE]) * 1000.0
    if nothing > NONE_LIMIT_UV:
        raise GroupError(f"VREF moves by {nothing:.3f} uV between seeds with no device varied")
    lines += ["", f"no device varied: sigma {nothing:.4f} uV over {len(values[NONE])} samples"]
    if transient is not None:
        lines += ["", *transient]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sigma_groups")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/mismatch-groups")
    parser.add_argument("--only", help="comma-separated groups to simulate; the report reads the rest from --out")
    parser.add_argument("--transient", action="store_true",
                        help="also run the transient bench with every group varied, and compare")
    parser.add_argument("--report-only", action="store_true")
    options = parser.parse_args(argv)

    out = (ROOT / options.out).resolve()
    try:
        if options.samples < 30:
            raise GroupError("at least 30 samples a group")
        extracted = out / "extracted"
        if not options.report_only:
            command = ["signoff", "extract", "signoff/ladref.toml", *EXTRACTED, "-j", str(options.jobs),
                       "--out", str((out / "extract").relative_to(ROOT)), "--to", str(extracted.relative_to(ROOT))]
            done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, errors="replace")
            if done.returncode != 0:
                raise GroupError(f"signoff extract exited with {done.returncode}: {done.stdout.strip()[-300:]}")
        texts = read_sources(sources(), extracted)
        sets = varied_sets(texts)

        names = [WHOLE, NONE, *(entry.name for entry in every_group())]
        chosen = names if not options.only else options.only.split(",")
        unknown = set(chosen) - set(names)
        if unknown:
            raise GroupError(f"no group named {', '.join(sorted(unknown))}")

        op_text = (ROOT / "benches" / "mismatch_op.sp").read_text()
        counts = {name: NONE_SAMPLES if name == NONE else options.samples for name in names}
        if not options.report_only:
            for name in chosen:
                config = write_group(out / name / "netlist", name, sets[name], texts, op_text, "mismatch_op.sp")
                print(f"group {name}: {len(sets[name])} devices varied, {counts[name]} samples", flush=True)
                simulate(config, out / name / "sim", counts[name], options.jobs)
            if options.transient:
                tran_text = transient_deck((ROOT / "benches" / "mismatch.sp").read_text())
                config = write_group(out / "transient" / "netlist", WHOLE, sets[WHOLE], texts, tran_text,
                                     "mismatch.sp")
                print(f"transient: every group varied, {options.samples} samples", flush=True)
                simulate(config, out / "transient" / "sim", options.samples, options.jobs)

        values = {name: sample_values(out / name / "sim" / "spec" / "mismatch", counts[name]) for name in names}
        transient = None
        if (out / "transient" / "sim").is_dir():
            tran = sample_values(out / "transient" / "sim" / "spec" / "mismatch", options.samples)
            transient, worst = transient_lines(values[WHOLE], tran)
            if worst > TRANSIENT_MATCH_UV:
                raise GroupError(f"the operating point differs from the transient by {worst:.2f} uV")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                                text=True).stdout.strip() or "unknown"
        about_run = [f"VREF sigma before trim by device group, tt, 27 C, commit {commit}",
                     f"operating point deck benches/mismatch_op.sp, seeds 1 to {options.samples} in every group "
                     f"(1 to {NONE_SAMPLES} with no device varied)",
                     "every device outside the group carries mm_ok=0; +- is one standard error of sigma2"]
        text = report(values, about_run, transient)
    except (GroupError, spice.SpiceError, OSError) as error:
        print(f"error: sigma_groups: {error}", file=sys.stderr)
        return 1
    (out / "report.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
