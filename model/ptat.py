import math
from dataclasses import dataclass

import numpy as np

CELSIUS = 273.15
ROOM, HOT = 27.0, 85.0
CALIBRATION_MATCH = 1e-6

# npn13G2 card: temperature coefficient of the emission coefficient NF, about 27 C
TNF = 1.5e-4


class PtatError(ValueError):
    pass


def kelvin(temp_c):
    temp = float(temp_c)
    if not math.isfinite(temp) or temp <= -CELSIUS:
        raise PtatError(f"temperature {temp_c} C is not above absolute zero")
    return temp + CELSIUS


def ratio(value):
    """A reading VPTAT / VREF, which must be finite and positive."""
    reading = float(value)
    if not math.isfinite(reading) or reading <= 0:
        raise PtatError(f"ratio {value} is not finite and positive")
    return reading


def shape(temp_k, tnf):
    """g(T) = T (1 + tnf (T - T0)) in kelvin, which the reading follows through an offset and a gain."""
    return temp_k * (1 + tnf * (temp_k - ROOM - CELSIUS))


@dataclass(frozen=True)
class Conversion:
    offset: float
    gain: float
    tnf: float

    def temperature(self, reading):
        """Temperature in C of a reading r = offset + gain g(T)."""
        g = (ratio(reading) - self.offset) / self.gain
        linear = 1 - self.tnf * (ROOM + CELSIUS)
        discriminant = linear ** 2 + 4 * self.tnf * g
        if discriminant < 0:
            raise PtatError(f"ratio {reading} has no real temperature (discriminant {discriminant:.3g})")

        # the root on the rising branch is taken in its rationalised form, which is exact at tnf = 0 and does not
        # cancel for a small tnf. Above tnf = 1 / T0 its denominator can vanish, so the plain form is used there.
        if linear >= 0:
            temp_k = 2 * g / (linear + math.sqrt(discriminant))
        else:
            temp_k = (math.sqrt(discriminant) - linear) / (2 * self.tnf)
        if not temp_k > 0:
            raise PtatError(f"ratio {reading} reads {temp_k - CELSIUS:.2f} C, below absolute zero")
        return temp_k - CELSIUS


def _points(calibration, count):
    try:
        table = np.asarray(calibration, dtype=float)
    except (TypeError, ValueError) as error:
        raise PtatError(f"calibration points {calibration!r} are not (temperature, ratio) pairs") from error
    if table.ndim != 2 or table.shape[1] != 2:
        raise PtatError(f"calibration points {calibration!r} are not (temperature, ratio) pairs")
    if len(table) != count:
        raise PtatError(f"{len(table)} calibration points given where {count} are needed")
    return [(kelvin(temp), ratio(reading)) for temp, reading in table]


def two_point(calibration, tnf=TNF):
    """Offset and gain from two (temperature in C, ratio) points, with the second-order term tnf held fixed."""
    tnf = float(tnf)
    if not math.isfinite(tnf):
        raise PtatError(f"tnf {tnf} is not finite")
    (t1, r1), (t2, r2) = sorted(_points(calibration, 2))
    if t1 == t2:
        raise PtatError(f"both calibration points are at {t1 - CELSIUS} C")
    if r1 == r2:
        raise PtatError(f"both calibration points read {r1}")
    if r2 < r1:
        raise PtatError(f"the ratio falls from {r1} to {r2} as the temperature rises")

    # both points must sit where g rises, or no single root serves them
    linear = 1 - tnf * (ROOM + CELSIUS)
    if min(linear + 2 * tnf * t1, linear + 2 * tnf * t2) <= 0:
        raise PtatError(f"tnf {tnf} folds g(T) between the calibration points")

    gain = (r2 - r1) / (shape(t2, tnf) - shape(t1, tnf))
    return Conversion(r1 - gain * shape(t1, tnf), gain, tnf)


def straight_line(calibration):
    return two_point(calibration, tnf=0.0)


def one_point(calibration):
    """Ratio proportional to absolute temperature through one (temperature in C, ratio) point."""
    ((temp_k, reading),) = _points([calibration], 1)
    return Conversion(0.0, reading / temp_k, 0.0)


def _column(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise PtatError(f"{name} {values!r} is not a sequence of numbers") from error
    if array.ndim != 1:
        raise PtatError(f"{name} {values!r} is not a sequence of numbers")
    return array


def _at(temps, target):
    index = np.flatnonzero(np.abs(temps - target) <= CALIBRATION_MATCH)
    if index.size != 1:
        found = "lacks" if index.size == 0 else "has more than one point at"
        raise PtatError(f"the sweep {found} {target} C")
    return int(index[0])


def sensor_errors(temps, vrefs, vptats):
    """Largest absolute temperature error in C over a sweep, of the TNF, straight-line and one-point conversions."""
    temps, vrefs, vptats = _column(temps, "temps"), _column(vrefs, "vrefs"), _column(vptats, "vptats")
    if not len(temps) == len(vrefs) == len(vptats):
        raise PtatError(f"sweep lengths differ: {len(temps)} temperatures, {len(vrefs)} VREF, {len(vptats)} VPTAT")
    for temp in temps:
        kelvin(temp)
    for vref in vrefs:
        if not math.isfinite(vref) or vref <= 0:
            raise PtatError(f"VREF {vref} V is not finite and positive")
    readings = [ratio(vptat / vref) for vptat, vref in zip(vptats, vrefs)]

    room, hot = _at(temps, ROOM), _at(temps, HOT)
    calibration = [(temps[room], readings[room]), (temps[hot], readings[hot])]
    conversions = {
        "ptat_err_c": two_point(calibration),
        "ptat_err_linear_c": straight_line(calibration),
        "ptat_err_1pt_c": one_point(calibration[0]),
    }
    return {key: max(abs(conversion.temperature(reading) - temp) for temp, reading in zip(temps, readings))
            for key, conversion in conversions.items()}
