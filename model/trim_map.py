#!/usr/bin/env python3
"""Trim map of LADREF from the fitted model of each corner: steps, monotonicity, reach and the two-point rule."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model as bench  # noqa: E402
from measure import spice, trim  # noqa: E402
from model import fit  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LEVELS, SLOPES = 2 ** fit.LEVEL_BITS, 2 ** fit.SLOPE_BITS
GRID = np.array(trim.temperatures(*trim.SWEEP) + [trim.ROOM])
FINE = np.linspace(trim.SWEEP[0], trim.SWEEP[1], 421)

# untrimmed mismatch: sigma of VREF at 27 C and centre codes over 100 samples of the extracted core (make
# mismatch-100 on commit 471cbc3), shared between the PTAT and the CTAT current so that VREF moves by at most 3 sigma
SIGMA_V = 4.02e-3
SPREAD = [(ptat, ctat) for ptat in (-1.0, -0.5, 0.0, 0.5, 1.0) for ctat in (-1.0, -0.5, 0.0, 0.5, 1.0)
          if abs(ptat) + abs(ctat) <= 1.0]


class MapError(RuntimeError):
    pass


def read_card(path):
    """Fit parameters from a card that the model bench wrote, with the curvature back in main units."""
    path = Path(path)
    if not path.is_file():
        raise MapError(f"{path} is missing; run the model bench first")
    words = path.read_text().split()
    if len(words) < 4 or words[0] != ".model":
        raise MapError(f"{path} is not a model card")
    card = {}
    for word in words[3:]:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if not match:
            raise MapError(f"{path}: '{word}' is not name=value")
        card[match[1]] = spice.number(match[2], match[1])
    missing = [name for name in fit.NAMES if name not in fit.CURRENTS and name not in card] + \
        [name for name in (*fit.CURRENTS.values(), "r_unit", "vdd_nominal") if name not in card]
    if missing:
        raise MapError(f"{path} lacks {', '.join(missing)}")
    return fit_parameters(card), card


def fit_parameters(card):
    params = {name: card[name] for name in fit.NAMES if name not in fit.CURRENTS}
    params.update({name: card[current] * card["r_unit"] for name, current in fit.CURRENTS.items()})
    return params


def surface(params, temps, vdd):
    """VREF at every level and slope code and temperature, indexed [level, slope, temperature]."""
    level, slope, temp = np.meshgrid(np.arange(LEVELS), np.arange(SLOPES), temps, indexing="ij")
    return fit.vref(params, temp, vdd, level, slope, vdd)


def at(temps, value):
    index = np.flatnonzero(np.isclose(temps, value))
    if index.size != 1:
        raise MapError(f"{value} C is not on the grid")
    return int(index[0])


def steps(vref, temps):
    """Level step at 27 C in V and slope step from 27 to 85 C in ppm/C, each over every other code."""
    room, hot = at(temps, trim.ROOM), at(temps, trim.HOT)
    level_step = np.diff(vref[:, :, room], axis=0)
    slope = trim.slope_ppm(vref[:, :, room], vref[:, :, hot])
    slope_step = np.diff(slope, axis=1)
    level_shift = np.diff(vref[:, :, room], axis=1)
    return level_step, slope_step, level_shift, slope


def monotonic(values, axis):
    """Whether every row along the axis rises strictly, and the codes of the first step that does not."""
    step = np.diff(values, axis=axis)
    bad = np.argwhere(step <= 0)
    return bad.size == 0, [tuple(int(i) for i in index) for index in bad[:3]]


def centring_rise(temps, curve):
    """Rise from 27 to 85 C at which a straight slope change leaves the curve centred in its smallest box."""
    room, hot = at(temps, trim.ROOM), at(temps, trim.HOT)
    slopes = np.linspace(-2e-4, 2e-4, 40001)
    shifted = curve[None, :] + slopes[:, None] * (temps[None, :] - trim.ROOM)
    box = shifted.max(axis=1) - shifted.min(axis=1)
    best = int(np.argmin(box))
    if best in (0, slopes.size - 1):
        raise MapError("the box has no least value in the slopes searched")
    return float(shifted[best, hot] - shifted[best, room]), float(box[best])


def two_point(params, vdd, target):
    """Codes that the trim search's rule picks, exactly: slope from 27 and 85 C, then level at 27 C."""
    room = fit.vref(params, trim.ROOM, vdd, trim.LEVEL_CENTRE, np.arange(SLOPES), vdd)
    hot = fit.vref(params, trim.HOT, vdd, trim.LEVEL_CENTRE, np.arange(SLOPES), vdd)
    slope = int(trim.best(dict(enumerate(hot - room)), target, trim.SLOPE_CENTRE))
    levels = fit.vref(params, trim.ROOM, vdd, np.arange(LEVELS), slope, vdd)
    level = int(trim.best(dict(enumerate(levels)), trim.VREF_TARGET, trim.LEVEL_CENTRE))
    curve = fit.vref(params, GRID, vdd, level, slope, vdd)
    v_room = curve[at(GRID, trim.ROOM)]
    return level, slope, float(v_room), trim.box_ppm(list(curve), v_room)


def spread(params):
    """Parameter sets over the untrimmed mismatch spread: the PTAT and CTAT shares moved by up to 3 sigma each."""
    vdd = params.get("vdd_nominal", 3.0)
    base = fit.vref(params, trim.ROOM, vdd, trim.LEVEL_CENTRE, trim.SLOPE_CENTRE, vdd)
    ptat, ctat, _ = fit.currents(params, trim.ROOM, trim.LEVEL_CENTRE, trim.SLOPE_CENTRE)
    r_out, _ = fit.strings(params, trim.ROOM, trim.LEVEL_CENTRE, trim.SLOPE_CENTRE)
    share_ptat, share_ctat = float(r_out * ptat), float(r_out * ctat)
    sets = []
    for move_ptat, move_ctat in SPREAD:
        moved = dict(params)
        moved["k_ptat"] = params["k_ptat"] * (1 + move_ptat * 3 * SIGMA_V / share_ptat)
        moved["vbe0"] = params["vbe0"] * (1 + move_ctat * 3 * SIGMA_V / share_ctat)
        sets.append(((move_ptat, move_ctat), moved))
    return float(base), sets


def worst_case(trims):
    """The spread case with the largest trimmed TC, from (moves, (level, slope, vref, tc)) pairs."""
    if not trims:
        raise MapError("no spread case was trimmed")
    return max(trims, key=lambda item: item[1][3])


def compiled_check(card, vdd, folder):
    """Largest difference between the compiled model and the fit's equations over every code at 27 and 85 C."""
    folder = Path(folder)
    osdi = ROOT / "build" / "model" / "ladref.osdi"
    if not osdi.is_file():
        raise MapError(f"{osdi} is missing; run make model")
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    lines = ["* LADREF trim map, every code of the compiled model",
             ".model ladref_fit ladref " + " ".join(f"{name}={value:.9g}" for name, value in card.items()),
             f"vsupply vdd 0 dc {vdd:g}", f"vone one 0 dc {vdd:g}",
             "* the hot-end sink makes each output an implicit equation, so Newton is held far below a microvolt",
             ".option reltol=1e-9 vntol=1e-12 abstol=1e-18"]
    names = []
    for level in range(LEVELS):
        for slope in range(SLOPES):
            pins = ["one" if bit else "0" for bit in spice.bits(level, 5) + spice.bits(slope, 4)]
            node = f"out_{level}_{slope}"
            lines.append(f"n_{level}_{slope} vdd 0 {node} ptat_{level}_{slope} 0 {' '.join(pins)} ladref_fit")
            names.append(node)
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=12",
              f"dc temp {trim.ROOM:g} {trim.HOT:g} {trim.HOT - trim.ROOM:g}",
              "wrdata every_code.txt " + " ".join(f"v({name})" for name in names), ".endc", ".end"]
    (folder / "every_code.spice").write_text("\n".join(lines) + "\n")
    (folder / "every_code.txt").unlink(missing_ok=True)
    spice.run(folder / "every_code.spice", folder / "every_code.log")
    temps, columns = spice.read_table(folder / "every_code.txt", [f"v({name})" for name in names])
    if not np.allclose(temps, [trim.ROOM, trim.HOT]):
        raise MapError(f"the compiled model ran at {list(temps)} C")
    params = fit_parameters(card)
    worst = 0.0
    for level in range(LEVELS):
        for slope in range(SLOPES):
            expected = fit.vref(params, temps, vdd, level, slope, vdd)
            worst = max(worst, float(np.max(np.abs(columns[f"v(out_{level}_{slope})"] - expected))))
    return worst


def corner_report(name, params, card, folder, target):
    vdd = card["vdd_nominal"]
    fine = np.unique(np.append(FINE, trim.ROOM))
    vref = surface(params, fine, vdd)
    level_step, slope_step, level_shift, slope = steps(vref, fine)
    room = at(fine, trim.ROOM)
    level_ok, level_bad = monotonic(vref[:, :, room], 0)
    slope_ok, slope_bad = monotonic(slope, 1)
    rise, box = centring_rise(fine, vref[trim.LEVEL_CENTRE, trim.SLOPE_CENTRE])

    base, sets = spread(params)
    trims = [(moves, two_point(moved, vdd, target)) for moves, moved in sets]
    untrimmed = [(moves, fit.vref(moved, trim.ROOM, vdd, trim.LEVEL_CENTRE, trim.SLOPE_CENTRE, vdd),
                  trim.slope_ppm(*(fit.vref(moved, t, vdd, trim.LEVEL_CENTRE, trim.SLOPE_CENTRE, vdd)
                                   for t in (trim.ROOM, trim.HOT))))
                 for moves, moved in sets]
    compiled = compiled_check(card, vdd, folder)

    lines = [f"corner {name} at {vdd:g} V",
             f"  compiled model against the fit's equations, every code at 27 and 85 C: {compiled * 1e6:.3f} uV",
             f"  level step at 27 C: mean {level_step.mean() * 1e3:.4f} mV, least {level_step.min() * 1e3:.4f}, "
             f"greatest {level_step.max() * 1e3:.4f}",
             f"  slope step, 27 to 85 C: mean {slope_step.mean():.3f} ppm/C, least {slope_step.min():.3f}, "
             f"greatest {slope_step.max():.3f}",
             f"  level shift of a slope step at 27 C: {level_shift.min() * 1e3:+.4f} to {level_shift.max() * 1e3:+.4f} mV",
             f"  VREF at 27 C, level code 0, 16 and 31 at slope 8: "
             + ", ".join(f"{vref[code, trim.SLOPE_CENTRE, room]:.5f}" for code in (0, trim.LEVEL_CENTRE, LEVELS - 1))
             + " V",
             f"  slope from 27 to 85 C, slope code 0, 8 and 15 at level 16: "
             + ", ".join(f"{slope[trim.LEVEL_CENTRE, code]:+.2f}" for code in (0, trim.SLOPE_CENTRE, SLOPES - 1))
             + " ppm/C",
             f"  monotonic in level at every slope code: {'yes' if level_ok else 'no, at ' + str(level_bad)}",
             f"  monotonic in slope at every level code: {'yes' if slope_ok else 'no, at ' + str(slope_bad)}",
             f"  centre codes: the box is least ({box / (vref[trim.LEVEL_CENTRE, trim.SLOPE_CENTRE, room] * (trim.SWEEP[1] - trim.SWEEP[0])) * 1e6:.3f} ppm/C) with a rise of "
             f"{rise * 1e3:+.4f} mV from 27 to 85 C",
             f"  untrimmed spread over {len(sets)} cases: VREF at 27 C {min(u[1] for u in untrimmed):.5f} to "
             f"{max(u[1] for u in untrimmed):.5f} V, slope {min(u[2] for u in untrimmed):+.2f} to "
             f"{max(u[2] for u in untrimmed):+.2f} ppm/C"]
    worst = worst_case(trims)
    codes_level = [result[0] for _, result in trims]
    codes_slope = [result[1] for _, result in trims]
    lines += [f"  two-point rule with a target rise of {target * 1e3:+.4f} mV: trimmed TC "
              f"{min(r[3] for _, r in trims):.3f} to {worst[1][3]:.3f} ppm/C (worst at PTAT {worst[0][0]:+.1f}, "
              f"CTAT {worst[0][1]:+.1f} times 3 sigma), VREF at 27 C {min(r[2] for _, r in trims):.5f} to "
              f"{max(r[2] for _, r in trims):.5f} V",
              f"  codes used: level {min(codes_level)} to {max(codes_level)}, slope {min(codes_slope)} to "
              f"{max(codes_slope)}; margin to the ends of the range: level {min(codes_level)} and "
              f"{LEVELS - 1 - max(codes_level)} codes, slope {min(codes_slope)} and {SLOPES - 1 - max(codes_slope)}"]
    figures = {"rise": rise, "worst_tc": worst[1][3], "level_ok": level_ok, "slope_ok": slope_ok,
               "codes": (min(codes_level), max(codes_level), min(codes_slope), max(codes_slope))}
    return lines, figures, vref, fine


def plot(surfaces, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for name, (vref, temps) in surfaces.items():
        room, hot = at(temps, trim.ROOM), at(temps, trim.HOT)
        centre = vref[trim.LEVEL_CENTRE]
        left.plot(range(LEVELS), vref[:, trim.SLOPE_CENTRE, room], marker=".", label=name)
        right.plot(range(SLOPES), trim.slope_ppm(centre[:, room], centre[:, hot]), marker=".", label=name)
    left.set_xlabel("level code (slope 8)")
    left.set_ylabel("VREF at 27 C (V)")
    right.set_xlabel("slope code (level 16)")
    right.set_ylabel("slope, 27 to 85 C (ppm/C)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder holding spec/model/CORNER/ladref_fit.model")
    parser.add_argument("--out", default="build/trim-map", help="folder for the report and the compiled check")
    parser.add_argument("--plot", help="write the trim transfer picture here")
    parser.add_argument("--target-mv", type=float, help="rise from 27 to 85 C for the two-point rule "
                        "(default: the trim search's own)")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    target = trim.SLOPE_TARGET if args.target_mv is None else args.target_mv * 1e-3

    report, surfaces, rises = [], {}, {}
    try:
        for name in CORNERS:
            params, card = read_card(Path(args.run) / "spec" / "model" / name / bench.CARD)
            folder = out / name
            folder.mkdir(exist_ok=True)
            lines, figures, vref, temps = corner_report(name, params, card, folder, target)
            report += lines
            surfaces[name] = (vref, temps)
            rises[name] = figures["rise"]
    except (MapError, spice.SpiceError, fit.FitError) as error:
        print(f"error: trim-map: {error}", file=sys.stderr)
        return 1

    report.append("rise from 27 to 85 C that centres the centre codes' curve in its box: "
                  + ", ".join(f"{name} {rise * 1e3:+.4f} mV" for name, rise in rises.items()))
    text = "\n".join(report) + "\n"
    (out / "report.txt").write_text(text)
    print(text, end="")
    if args.plot:
        plot(surfaces, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
