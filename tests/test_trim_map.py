from pathlib import Path

import numpy as np
import pytest

from measure import trim
from model import fit, trim_map

CASES = Path(__file__).parent / "cases"
TEMPS = np.array([-20.0, 0.0, 27.0, 50.0, 85.0])


def test_centring_rise_of_a_parabola():
    # b (T - 27)^2 is centred when both ends are equal, which takes a slope of -11 b and a rise of 2726 b
    for curvature in (1e-7, -1e-7):
        temps = np.linspace(-20, 85, 106)
        rise, box = trim_map.centring_rise(temps, 1.2 + curvature * (temps - 27) ** 2)
        assert rise == pytest.approx(2726 * curvature, rel=1e-3)
        shifted = curvature * (temps - 27) ** 2 - 11 * curvature * (temps - 27)
        assert box == pytest.approx(np.ptp(shifted), rel=1e-3)


def test_steps_of_a_straight_map():
    level, slope, temp = np.meshgrid(np.arange(32), np.arange(16), TEMPS, indexing="ij")
    vref = 1.2 + 2e-3 * (level - 16) + 1.2 * 8e-6 * (slope - 8) * (temp - 27)
    level_step, slope_step, level_shift, _ = trim_map.steps(vref, TEMPS)
    assert np.allclose(level_step, 2e-3)
    # ppm/C of the output at 27 C, which the level code moves a little
    assert slope_step.mean() == pytest.approx(8.0, rel=0.03)
    assert np.allclose(level_shift, 0)


@pytest.mark.parametrize("values, rising", [([1.0, 2.0, 3.0], True), ([1.0, 3.0, 2.0], False),
                                            ([3.0, 2.0, 1.0], False), ([1.0, 1.0, 2.0], False)])
def test_monotonic(values, rising):
    ok, bad = trim_map.monotonic(np.array([values]), 1)
    assert ok is rising
    assert bool(bad) is not rising


def test_two_point_rule_on_the_model():
    params, card = trim_map.read_card(CASES / "ladref_fit_tt.model")
    level, slope, v_room, tc = trim_map.two_point(params, card["vdd_nominal"], trim.SLOPE_TARGET)
    assert abs(v_room - trim.VREF_TARGET) < 1.1e-3
    rises = [fit.vref(params, 85.0, 3.0, 16, code, 3.0) - fit.vref(params, 27.0, 3.0, 16, code, 3.0)
             for code in range(16)]
    assert slope == int(np.argmin(np.abs(np.array(rises) - trim.SLOPE_TARGET)))
    assert 0 < tc < 20


def test_spread_moves_vref_by_three_sigma_at_most():
    params, _ = trim_map.read_card(CASES / "ladref_fit_tt.model")
    base, sets = trim_map.spread(params)
    moved = [fit.vref(p, 27.0, 3.0, 16, 8, 3.0) - base for _, p in sets]
    assert max(np.abs(moved)) == pytest.approx(3 * trim_map.SIGMA_V, rel=0.02)
    assert min(moved) < 0 < max(moved)


def test_card_round_trip():
    params, card = trim_map.read_card(CASES / "ladref_fit_tt.model")
    assert params["v_exp"] == pytest.approx(card["i_exp0"] * card["r_unit"])
    assert card["vdd_nominal"] == 3.0


@pytest.mark.parametrize("case, message", [("none.model", "missing"), ("ladref_fit_garbled.model", "name=value"),
                                           ("ladref_fit_short.model", "lacks"),
                                           ("ladref_fit_number.model", "not a number")])
def test_bad_cards_fail(case, message):
    with pytest.raises((trim_map.MapError, trim_map.spice.SpiceError), match=message):
        trim_map.read_card(CASES / case)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_either_order(order):
    trims = [((0.0, 0.0), (16, 8, 1.2, 2.0)), ((1.0, 0.0), (20, 4, 1.2, 6.5)), ((0.0, 1.0), (12, 9, 1.2, 3.0))]
    assert trim_map.worst_case(trims[::order])[0] == (1.0, 0.0)


def test_worst_case_of_nothing_fails():
    with pytest.raises(trim_map.MapError):
        trim_map.worst_case([])
