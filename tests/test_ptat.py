import math

import pytest

from model import ptat

# synthetic reading with the card's curvature and an offset, about 0.45 at 27 C
TNF, GAIN, OFFSET = 1.5e-4, 0.45 / 300.15, 3e-3
SWEEP = [-20.0, 0.0, 27.0, 50.0, 60.0, 85.0]


def reading(temp_c, tnf=TNF):
    temp_k = temp_c + 273.15
    return OFFSET + GAIN * temp_k * (1 + tnf * (temp_k - 300.15))


def calibration():
    return [(27.0, reading(27.0)), (85.0, reading(85.0))]


def straight_line_error(temp_c):
    share = (reading(temp_c) - reading(27.0)) / (reading(85.0) - reading(27.0))
    return 27.0 + 58.0 * share - temp_c


def test_two_point_reads_back_the_curved_reading():
    conversion = ptat.two_point(calibration())
    for temp in (-20.0, 0.0, 50.0):
        assert conversion.temperature(reading(temp)) == pytest.approx(temp, abs=1e-6)


def test_a_doubled_or_flipped_tnf_misses_by_far_more_than_the_tolerance():
    for tnf in (2 * TNF, -TNF):
        assert abs(ptat.two_point(calibration(), tnf).temperature(reading(-20.0)) + 20.0) > 0.6


def test_straight_line_is_out_by_the_curvature_at_minus_20():
    expected = straight_line_error(-20.0)
    assert expected == pytest.approx(0.70, abs=0.01)
    read = ptat.straight_line(calibration()).temperature(reading(-20.0))
    assert read + 20.0 == pytest.approx(expected, abs=1e-9)


def test_straight_line_is_exactly_the_line_through_the_points():
    conversion = ptat.straight_line(calibration())
    assert conversion.tnf == 0.0
    value = reading(-20.0)
    assert conversion.temperature(value) == (value - conversion.offset) / conversion.gain - 273.15


@pytest.mark.parametrize("tnf", [TNF, 0.0])
def test_calibration_points_in_either_order_give_one_conversion(tnf):
    assert ptat.two_point(calibration(), tnf) == ptat.two_point(calibration()[::-1], tnf)


def test_one_point_scales_absolute_temperature():
    conversion = ptat.one_point((27.0, 0.45))
    assert conversion.temperature(0.45) == pytest.approx(27.0, abs=1e-9)
    assert conversion.temperature(0.45 * 358.15 / 300.15) == pytest.approx(85.0, abs=1e-9)
    assert conversion.temperature(0.3) == pytest.approx(300.15 * 0.3 / 0.45 - 273.15, abs=1e-9)


def sweep(shift=None):
    """VREF with a bow and VPTAT = r VREF, with a reading moved by a temperature shift at chosen points."""
    shift = shift or {}
    vrefs = [1.2 - 2e-7 * (temp - 27.0) ** 2 for temp in SWEEP]
    vptats = [reading(temp + shift.get(temp, 0.0)) * vref for temp, vref in zip(SWEEP, vrefs)]
    return SWEEP, vrefs, vptats


def test_sensor_errors_on_the_curved_reading():
    errors = ptat.sensor_errors(*sweep())
    assert set(errors) == {"ptat_err_c", "ptat_err_linear_c", "ptat_err_1pt_c"}
    assert errors["ptat_err_c"] < 1e-9
    assert errors["ptat_err_linear_c"] == pytest.approx(max(abs(straight_line_error(t)) for t in SWEEP), abs=1e-9)
    one_point = [300.15 * reading(t) / reading(27.0) - 273.15 - t for t in SWEEP]
    assert errors["ptat_err_1pt_c"] == pytest.approx(max(map(abs, one_point)), abs=1e-9)


@pytest.mark.parametrize("shift", [{-20.0: 0.3, 60.0: -0.1}, {-20.0: 0.1, 60.0: -0.3}])
def test_sensor_errors_take_the_largest_error_at_either_end(shift):
    errors = ptat.sensor_errors(*sweep(shift))
    assert errors["ptat_err_c"] == pytest.approx(0.3, abs=1e-9)


def with_point(values, index, value):
    return values[:index] + [value] + values[index + 1:]


TEMPS, VREFS, VPTATS = sweep()
# a small gain puts the offset near 1, so a reading of 0.9 leaves the quadratic without a real root
FLAT = ptat.two_point([(27.0, 1.0), (85.0, 1.001)])
FAILURES = {
    "no points": lambda: ptat.two_point(None),
    "one point": lambda: ptat.two_point([(27.0, 0.45)]),
    "three points": lambda: ptat.two_point([(27.0, 0.45), (50.0, 0.48), (85.0, 0.53)]),
    "point without ratio": lambda: ptat.two_point([(27.0,), (85.0,)]),
    "text point": lambda: ptat.two_point([(27.0, "x"), (85.0, 0.53)]),
    "equal temperatures": lambda: ptat.two_point([(27.0, 0.45), (27.0, 0.53)]),
    "equal ratios": lambda: ptat.two_point([(27.0, 0.45), (85.0, 0.45)]),
    "falling ratio": lambda: ptat.two_point([(27.0, 0.53), (85.0, 0.45)]),
    "nan ratio": lambda: ptat.two_point([(27.0, math.nan), (85.0, 0.53)]),
    "infinite ratio": lambda: ptat.straight_line([(27.0, 0.45), (85.0, math.inf)]),
    "zero ratio": lambda: ptat.two_point([(27.0, 0.0), (85.0, 0.53)]),
    "negative ratio": lambda: ptat.one_point((27.0, -0.45)),
    "below absolute zero": lambda: ptat.two_point([(-300.0, 0.45), (85.0, 0.53)]),
    "nan temperature": lambda: ptat.one_point((math.nan, 0.45)),
    "nan tnf": lambda: ptat.two_point(calibration(), math.nan),
    "folded shape": lambda: ptat.two_point([(-250.0, 0.1), (85.0, 0.53)], tnf=0.01),
    "read nan": lambda: FLAT.temperature(math.nan),
    "read zero": lambda: FLAT.temperature(0.0),
    "read no root": lambda: FLAT.temperature(0.9),
    "read below absolute zero": lambda: ptat.straight_line([(27.0, 0.5), (85.0, 0.55)]).temperature(0.1),
    "missing sweep": lambda: ptat.sensor_errors(None, VREFS, VPTATS),
    "unequal lengths": lambda: ptat.sensor_errors(TEMPS, VREFS[:-1], VPTATS),
    "nested sweep": lambda: ptat.sensor_errors([TEMPS], [VREFS], [VPTATS]),
    "no 27 C": lambda: ptat.sensor_errors(with_point(TEMPS, 2, 27.01), VREFS, VPTATS),
    "no 85 C": lambda: ptat.sensor_errors(TEMPS[:-1], VREFS[:-1], VPTATS[:-1]),
    "two 27 C": lambda: ptat.sensor_errors(with_point(TEMPS, 3, 27.0), VREFS, VPTATS),
    "sweep below absolute zero": lambda: ptat.sensor_errors(with_point(TEMPS, 0, -274.0), VREFS, VPTATS),
    "zero vref": lambda: ptat.sensor_errors(TEMPS, with_point(VREFS, 1, 0.0), VPTATS),
    "negative vref": lambda: ptat.sensor_errors(TEMPS, with_point(VREFS, 1, -1.2), VPTATS),
    "nan vref": lambda: ptat.sensor_errors(TEMPS, with_point(VREFS, 1, math.nan), VPTATS),
    "nan vptat": lambda: ptat.sensor_errors(TEMPS, VREFS, with_point(VPTATS, 1, math.nan)),
    "zero vptat": lambda: ptat.sensor_errors(TEMPS, VREFS, with_point(VPTATS, 1, 0.0)),
}


@pytest.mark.parametrize("call", FAILURES.values(), ids=FAILURES.keys())
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(ptat.PtatError):
        call()
