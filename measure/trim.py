import csv
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import spice
from model import ptat

VREF_TARGET = 1.200
# aim for V(85 C) - V(27 C), in volts: the rise that centres the fitted model's curve of the centre codes in its
# smallest box, -0.059 mV at tt, -0.011 mV at slow_cold and -0.085 mV at fast_hot (make trim-map on commit
# b97c568), and their mean is within 0.04 mV of each, under a tenth of a slope step
SLOPE_TARGET = -0.05e-3
ROOM, HOT = 27.0, 85.0
SWEEP = (-20.0, 85.0, 5.0)
LEVEL_CODES, SLOPE_CODES = 32, 16
LEVEL_CENTRE, SLOPE_CENTRE = spice.LEVEL_CENTRE, spice.SLOPE_CENTRE
LEVEL_PROBE, SLOPE_PROBE = 24, 12
EVALUATIONS = 6
# the temperature output's line figure: the reading over the supply range at the sweep's ends
LINE_SUPPLIES = (2.3, 3.6)
LINE_TEMPS = (-20.0, 85.0)


class TrimError(RuntimeError):
    pass


@dataclass
class Point:
    temp: float
    vref: float
    vreg: float
    vptat: float


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    sweep: list = field(default_factory=list)
    evaluations: int = 0


def slope_ppm(v_room, v_hot):
    return (v_hot - v_room) / (v_room * (HOT - ROOM)) * 1e6


def box_ppm(vrefs, v_room):
    return (max(vrefs) - min(vrefs)) / (v_room * (SWEEP[1] - SWEEP[0])) * 1e6


def bow_ppm(temps, vrefs, v_room):
    """Box after the straight line that makes it least: the curvature that no slope code can remove.

    The box of v - s T is convex and piecewise linear in s, so its least value sits at the slope of a pair."""
    temps, vrefs = np.asarray(temps, float), np.asarray(vrefs, float)
    if len(temps) < 3 or len(temps) != len(vrefs) or not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vrefs))):
        raise TrimError(f"a bow needs three or more finite points, not {len(temps)} temperatures and {len(vrefs)} outputs")
    if len(set(temps.tolist())) != len(temps):
        raise TrimError("a bow needs distinct temperatures")
    first, second = np.triu_indices(len(temps), 1)
    slopes = (vrefs[second] - vrefs[first]) / (temps[second] - temps[first])
    residual = vrefs[None, :] - slopes[:, None] * temps[None, :]
    box = (residual.max(axis=1) - residual.min(axis=1)).min()
    return box / (v_room * (SWEEP[1] - SWEEP[0])) * 1e6


def temperatures(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


def predict(first, second, target, codes):
    """The code that a straight line through two measured (code, value) pairs puts nearest the target."""
    step = (second[1] - first[1]) / (second[0] - first[0])
    if not np.isfinite(step) or step == 0:
        raise TrimError(f"codes {first[0]} and {second[0]} give the same output, so the trim has no effect")
    code = int(round(first[0] + (target - first[1]) / step))
    return min(max(code, 0), codes - 1), step


def best(measured, target, centre):
    return min(measured, key=lambda code: (abs(measured[code] - target), abs(code - centre), code))


def search(evaluate, start, known, probe, target, codes, budget=EVALUATIONS):
    """Best measured code: a probe, a straight-line guess and its neighbours, then steps towards the target."""
    measured = {start: known}
    spent = 0

    def measure(code):
        nonlocal spent
        if code in measured or not 0 <= code < codes or spent >= budget:
            return False
        measured[code] = evaluate(code)
        spent += 1
        return True

    measure(probe)
    guess, step = predict((start, known), (probe, measured[probe]), target, codes)
    for code in (guess, guess - 1, guess + 1):
        measure(code)

    while True:
        chosen = best(measured, target, start)
        error = target - measured[chosen]
        toward = chosen + int(np.sign(error) * np.sign(step))
        if error == 0 or toward in measured or not 0 <= toward < codes:
            return chosen, measured, spent
        if not measure(toward):
            print(f"trim: all {budget} evaluations spent, keeping code {chosen}", file=sys.stderr)
            return chosen, measured, spent


def working(points, where, expected):
    temps = [point.temp for point in points]
    if len(temps) != len(expected) or not np.allclose(temps, expected, atol=1e-6):
        raise TrimError(f"the sweep at {where} returned {temps}, not {list(expected)}")
    for point in points:
        problems = spice.outside_windows(point.vref, point.vreg)
        if problems:
            raise TrimError(f"not the working operating point at {where}, {point.temp:g} C: " + " and ".join(problems))
    return points


def trim(bench):
    result = Result()

    def measure(level, slope, start, stop, step):
        expected = temperatures(start, stop, step)
        result.evaluations += 1
        return working(bench.sweep(level, slope, start, stop, step), f"level {level}, slope {slope}", expected)

    # untrimmed
    room, hot = measure(LEVEL_CENTRE, SLOPE_CENTRE, ROOM, HOT, HOT - ROOM)
    room_centre = room
    centre = measure(LEVEL_CENTRE, SLOPE_CENTRE, *SWEEP)
    result.figures["vref_centre_v"] = room.vref
    result.figures["slope_centre_ppm"] = slope_ppm(room.vref, hot.vref)
    result.figures["tc_centre_ppm"] = box_ppm([point.vref for point in centre] + [room.vref], room.vref)

    # slope code from 27 and 85 C
    rooms = {SLOPE_CENTRE: room.vref}

    def rise(code):
        room, hot = measure(LEVEL_CENTRE, code, ROOM, HOT, HOT - ROOM)
        rooms[code] = room.vref
        rise = hot.vref - room.vref
        print(f"trim: slope code {code} rises {rise * 1e3:.4f} mV from 27 to 85 C", file=sys.stderr)
        return rise

    slope, _, _ = search(rise, SLOPE_CENTRE, hot.vref - room.vref, SLOPE_PROBE, SLOPE_TARGET, SLOPE_CODES)

    # level code at 27 C
    def output(code):
        (point,) = measure(code, slope, ROOM, ROOM, 1.0)
        print(f"trim: level code {code} gives {point.vref:.6f} V at 27 C", file=sys.stderr)
        return point.vref

    level, _, _ = search(output, LEVEL_CENTRE, rooms[slope], LEVEL_PROBE, VREF_TARGET, LEVEL_CODES)

    # both codes held
    # 27 C is off the 5 C grid, so its point joins the sweep in the box as well
    (room,) = measure(level, slope, ROOM, ROOM, 1.0)
    sweep = measure(level, slope, *SWEEP)
    result.sweep = sorted(sweep + [room], key=lambda point: point.temp)
    result.figures["vref_trim_v"] = room.vref
    result.figures["tc_trim_ppm"] = box_ppm([point.vref for point in result.sweep], room.vref)
    result.figures["tc_bow_ppm"] = bow_ppm([point.temp for point in result.sweep],
                                           [point.vref for point in result.sweep], room.vref)
    result.figures["slope_code"] = slope
    result.figures["level_code"] = level

    # temperature output, read against VREF and converted as the datasheet gives it
    result.figures["ptat_v"] = room_centre.vptat
    try:
        result.figures.update(ptat.sensor_errors([point.temp for point in result.sweep],
                                                 [point.vref for point in result.sweep],
                                                 [point.vptat for point in result.sweep]))
        conversion = ptat.two_point([(point.temp, point.vptat / point.vref) for point in result.sweep
                                     if min(abs(point.temp - ROOM), abs(point.temp - HOT)) < 1e-6])
    except ptat.PtatError as error:
        raise TrimError(f"the temperature output: {error}") from None
    result.figures["ptat_line_c"] = line_error(bench, level, slope, conversion)
    return result


def line_error(bench, level, slope, conversion):
    """Largest change of the temperature reading over the supply range, at either end of the sweep."""
    readings = {}
    for volts in LINE_SUPPLIES:
        points = working(bench.supply_sweep(level, slope, volts, LINE_TEMPS), f"{volts:g} V", LINE_TEMPS)
        for point in points:
            try:
                readings[volts, point.temp] = conversion.temperature(point.vptat / point.vref)
            except ptat.PtatError as error:
                raise TrimError(f"the temperature output at {volts:g} V, {point.temp:g} C: {error}") from None
    low, high = LINE_SUPPLIES
    return max(abs(readings[high, temp] - readings[low, temp]) for temp in LINE_TEMPS)


VECTORS = ["v(vref)", "v(xdut.vreg)", "v(vptat)"]


class SpiceBench:
    def __init__(self, session, high, folder):
        self.session, self.high, self.folder = session, high, Path(folder)
        self.count = 0

    def sweep(self, level, slope, start, stop, step):
        self.count += 1
        table = self.folder / f"trim_run{self.count}.txt"
        table.unlink(missing_ok=True)
        lines = spice.code_lines(level, slope, self.high)
        lines += [f"dc temp {start:g} {stop:g} {step:g}", f"wrdata {table.name} {' '.join(VECTORS)}"]
        return self.run(lines, table, f"the sweep at level {level}, slope {slope}")

    def supply_sweep(self, level, slope, volts, temps):
        """The sweep's end points at another supply, with the trim pins at that supply; the supply is set back."""
        self.count += 1
        table = self.folder / f"trim_run{self.count}.txt"
        table.unlink(missing_ok=True)
        first, last = temps[0], temps[-1]
        lines = [f"alter vsupply dc = {volts:g}", *spice.code_lines(level, slope, f"{volts:g}"),
                 f"dc temp {first:g} {last:g} {last - first:g}", f"wrdata {table.name} {' '.join(VECTORS)}",
                 f"alter vsupply dc = {self.high}", *spice.code_lines(level, slope, self.high)]
        return self.run(lines, table, f"the sweep at {volts:g} V, level {level}, slope {slope}")

    def run(self, lines, table, where):
        text = self.session.command(lines, where)
        if spice.transient_op(text):
            print(f"trim: {where} needed the transient fallback for its operating point", file=sys.stderr)
        temps, columns = spice.read_table(table, VECTORS)
        return [Point(*values) for values in zip(temps, *(columns[name] for name in VECTORS))]


def deck(folder, header, netlist, root):
    return spice.circuit_deck(Path(folder) / "trim.spice", "LADREF trim search", header, netlist, root)


def write_sweep(path, sweep):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "vref_v", "vreg_v", "vptat_v"])
        for point in sweep:
            writer.writerow([f"{point.temp:g}", f"{point.vref:.7f}", f"{point.vreg:.5f}", f"{point.vptat:.7f}"])


def main():
    try:
        folder = Path(spice.setting("SIGNOFF_DIR"))
        high = spice.number(spice.setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
        path = deck(folder, spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST"), Path.cwd())
        with spice.Session(path, folder / "trim.log") as session:
            result = trim(SpiceBench(session, f"{high:g}", folder))
        write_sweep(folder / "trim_sweep.csv", result.sweep)
    except (spice.SpiceError, TrimError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1

    print(f"trim: {result.evaluations} sweeps", file=sys.stderr)
    for name, value in result.figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
