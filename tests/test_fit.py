import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model as bench
from measure import spice
from model import fit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

# a parameter set near the typical corner's, with k_supply away from zero so that its sign shows
KNOWN = {"k_ptat": 1.0099, "vg0": 0.9854, "vbe0": 0.5499, "eta": 4.03, "v_exp": 9.2e-5, "r_level": 0.1817,
         "r_companion": 0.2788, "r_slope": 0.4541, "r_switch": 0.0047, "tc_switch": 4.7e-4, "tc_trim": -3.9e-5,
         "k_supply": 2e-4, "v_leak": 1.5e-9, "v_sink": 7e-14, "k_vptat": 1.0123, "tc_vptat": 1.5e-5}
NOMINAL = 3.0


def synthetic(runs, params=KNOWN, idd=(12.5e-6, 1.1e-3, 1.2e-7)):
    tables = []
    for run in runs:
        temps = np.array(run.temperatures())
        volts = run.volts(NOMINAL)
        vref = fit.vref(params, temps, volts, run.level, run.slope, NOMINAL)
        vptat = fit.vptat(params, temps)
        current = idd[0] * (1 + idd[1] * (temps - fit.ROOM)) + idd[2] * (volts - NOMINAL)
        tables.append((temps, vref, vptat, current))
    return bench.points(runs, tables, NOMINAL)


def test_fit_recovers_known_parameters():
    params, residual = fit.fit(synthetic(bench.FIT), NOMINAL)
    assert np.max(np.abs(residual)) < 1e-7
    for name in ("k_ptat", "vbe0", "r_level", "r_companion", "r_slope"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-3), name
    for name in ("v_exp", "r_switch", "k_supply"):
        assert params[name] == pytest.approx(KNOWN[name], rel=0.1), name


def test_fitted_model_predicts_the_comparison_codes():
    params, _ = fit.fit(synthetic(bench.FIT), NOMINAL)
    check = synthetic(bench.CHECK)
    _, error = fit.worst(fit.evaluate(params, check, NOMINAL), check["vref_v"])
    assert error < 1e-6


def test_supply_term_keeps_its_sign():
    falling = dict(KNOWN, k_supply=-2e-4)
    params, _ = fit.fit(synthetic(bench.FIT, falling), NOMINAL)
    assert params["k_supply"] == pytest.approx(-2e-4, rel=0.1)


def test_vptat_fit_recovers_its_gain_and_drift_with_the_leakage_held():
    data = synthetic(bench.FIT)
    params, _ = fit.fit(data, NOMINAL)
    result, residual = fit.fit_vptat(data, params)
    assert result["k_vptat"] == pytest.approx(KNOWN["k_vptat"], rel=1e-5)
    assert result["tc_vptat"] == pytest.approx(KNOWN["tc_vptat"], rel=1e-2)
    assert np.max(np.abs(residual)) < 1e-6


@pytest.mark.parametrize("gain, drift", [(0.5, 1.5e-5), (2.0, 1.5e-5), (1.0123, -1.5e-5), (1.0123, 3e-5)])
def test_vptat_fit_takes_the_gain_and_drift_from_the_data(gain, drift):
    # without the sink, whose tap would sit far up its exponential at twice the gain
    plain = dict(KNOWN, v_sink=0.0)
    data = synthetic(bench.FIT, dict(plain, k_vptat=gain, tc_vptat=drift))
    result, residual = fit.fit_vptat(data, plain)
    assert result["k_vptat"] == pytest.approx(gain, rel=1e-9)
    assert result["tc_vptat"] == pytest.approx(drift, rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-12


def test_vptat_fit_refuses_a_falling_output():
    data = synthetic(bench.FIT)
    data["vptat_v"] = -data["vptat_v"]
    with pytest.raises(fit.FitError, match="k_vptat"):
        fit.fit_vptat(data, KNOWN)


def test_vptat_fit_needs_two_temperatures():
    data = synthetic(bench.FIT)
    room = data["temp_c"] == data["temp_c"][0]
    with pytest.raises(fit.FitError, match="two temperatures"):
        fit.fit_vptat({name: column[room] for name, column in data.items()}, KNOWN)


def test_vptat_equation_known_answer():
    plain = dict(KNOWN, k_vptat=1.0, tc_vptat=0.0, v_leak=0.0, v_sink=0.0)
    vt = fit.BOLTZMANN * (27 + 273.15) / fit.CHARGE
    assert fit.vptat(plain, 27.0) == pytest.approx(120 / 11 * 1.018 * vt * np.log(8), rel=1e-12)
    assert 0.58 < fit.vptat(plain, 27.0) < 0.61
    # NF(T) adds 1.5e-4 per kelvin to the plain PTAT slope
    hot = fit.vptat(plain, 85.0) / fit.vptat(plain, 27.0)
    assert hot == pytest.approx((85 + 273.15) / (27 + 273.15) * (1 + 1.5e-4 * 58), rel=1e-12)
    drifting = fit.vptat(dict(plain, tc_vptat=2e-5), 85.0) / fit.vptat(plain, 85.0)
    assert drifting == pytest.approx(1 + 2e-5 * 58, rel=1e-12)


def test_vptat_carries_the_leakage_through_r_ptat():
    plain = dict(KNOWN, v_sink=0.0)
    without = dict(plain, v_leak=0.0)
    ratio = (85 + 273.15) / (27 + 273.15)
    vt = fit.BOLTZMANN * (85 + 273.15) / fit.CHARGE
    law = ratio ** 3.3 * np.exp(-1.12 / vt * (1 - ratio))
    for temp, scale in ((27.0, 1.0), (85.0, law)):
        extra = fit.vptat(plain, temp) - fit.vptat(without, temp)
        assert extra == pytest.approx(120 * KNOWN["v_leak"] * scale, rel=1e-9)


def test_vptat_sink_takes_its_current_past_the_units_below_the_tap():
    # the drop is the sink's current, at a tap 64/120 of the way up, through 64 units at that temperature
    plain = dict(KNOWN, v_leak=0.0)
    without = dict(plain, v_sink=0.0)
    for temp in (27.0, 85.0):
        output = fit.vptat(plain, temp)
        kelvin = temp + 273.15
        ratio, vt = kelvin / 300.15, fit.BOLTZMANN * kelvin / fit.CHARGE
        delta = temp - 27
        current = (KNOWN["v_sink"] * ratio ** (2.3 / 1.018) * np.exp(-1.056 / (1.018 * vt) * (1 - ratio))
                   * np.exp(output * 64 / 120 / (1.018 * (1 + 1.5e-4 * delta) * vt))
                   * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2))
        assert fit.vptat(without, temp) - output == pytest.approx(64 * current, rel=1e-9)
    assert fit.vptat(without, 85.0) - fit.vptat(plain, 85.0) > 100 * (fit.vptat(without, 27.0) - fit.vptat(plain, 27.0))


def test_supply_current_known_answer():
    data = synthetic(bench.FIT, idd=(12.5e-6, 1.1e-3, -1.2e-7))
    result = fit.fit_supply(data, NOMINAL)
    assert result["idd0"] == pytest.approx(12.5e-6, rel=1e-9)
    assert result["tc_idd"] == pytest.approx(1.1e-3, rel=1e-6)
    assert result["g_idd"] == pytest.approx(-1.2e-7, rel=1e-6)


def test_supply_current_needs_two_supplies():
    data = synthetic(bench.FIT[:3])
    with pytest.raises(fit.FitError, match="two supplies"):
        fit.fit_supply(data, NOMINAL)


def test_card_takes_the_unit_from_the_output_resistance():
    r_out, _ = fit.strings(KNOWN, fit.ROOM, fit.LEVEL_CENTRE, fit.SLOPE_CENTRE)
    card = fit.card_parameters(KNOWN, 2 * 4988.0 * float(r_out))
    assert card["r_unit"] == pytest.approx(2 * 4988.0)
    assert card["i_exp0"] == pytest.approx(KNOWN["v_exp"] / (2 * 4988.0))
    assert "v_exp" not in card


@pytest.mark.parametrize("modelled, measured, index", [([1.0, 5.0, 2.0], [1.0, 2.0, 2.5], 1),
                                                        ([2.0, 5.0, 1.0], [2.5, 2.0, 1.0], 1),
                                                        ([1.0, 1.0], [4.0, 1.5], 0),
                                                        ([1.0, 1.0], [1.5, 4.0], 1)])
def test_worst_picks_the_largest_difference_in_either_order(modelled, measured, index):
    found, error = fit.worst(modelled, measured)
    assert found == index
    assert error == pytest.approx(abs(modelled[index] - measured[index]))


def test_worst_refuses_unequal_or_empty_or_nan():
    with pytest.raises(fit.FitError):
        fit.worst([1.0, 2.0], [1.0])
    with pytest.raises(fit.FitError):
        fit.worst([], [])
    with pytest.raises(fit.FitError):
        fit.worst([1.0, float("nan")], [1.0, 2.0])


def test_comparison_reports_vptat_apart_from_vref():
    measured = synthetic(bench.CHECK)
    modelled = {name: column.copy() for name, column in measured.items()}
    modelled["vptat_v"][5] -= 3e-4
    modelled["vref_v"][9] += 1e-5
    errors, where = bench.compare(modelled, measured)
    assert errors["vptat_v"] == pytest.approx(3e-4)
    assert errors["vref_v"] == pytest.approx(1e-5)
    assert where["vptat_v"]["temp_c"] == measured["temp_c"][5]
    assert where["vref_v"]["temp_c"] == measured["temp_c"][9]


def test_comparison_without_vptat_fails():
    measured = synthetic(bench.CHECK)
    modelled = dict(measured, vptat_v=np.array([]))
    with pytest.raises(fit.FitError):
        bench.compare(modelled, measured)


def test_points_round_trip(tmp_path):
    data = synthetic(bench.CHECK)
    fit.write_points(tmp_path / "points.csv", data)
    back = fit.read_points(tmp_path / "points.csv")
    for name in fit.COLUMNS:
        assert np.allclose(back[name], data[name], rtol=1e-7), name


def test_missing_points_fail(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_points(tmp_path / "none.csv")


@pytest.mark.parametrize("case, message", [("fit_points_garbled.csv", "not a number"),
                                           ("fit_points_header.csv", "header"),
                                           ("fit_points_short.csv", "fields"),
                                           ("fit_points_code.csv", "whole number"),
                                           ("fit_points_nan.csv", "nan"),
                                           ("fit_points_vptat_missing.csv", "header"),
                                           ("fit_points_vptat_garbled.csv", "vptat_v is '0.51O8420', not a number"),
                                           ("fit_points_vptat_empty.csv", "vptat_v is '', not a number"),
                                           ("fit_points_vptat_inf.csv", "vptat_v is inf")])
def test_garbled_points_fail(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_points(CASES / case)


def test_too_few_points_fail():
    data = synthetic([bench.Run(16, 8, "corner", 35.0)])
    with pytest.raises(fit.FitError, match="cannot fit"):
        fit.fit(data, NOMINAL)


def test_comparison_exercises_every_bit_both_ways_on_codes_the_fit_does_not_use():
    fitted = {(run.level, run.slope) for run in bench.FIT}
    for run in bench.CHECK:
        assert (run.level, run.slope) not in fitted
    for width, codes in ((fit.LEVEL_BITS, [run.level for run in bench.CHECK[:2]]),
                         (fit.SLOPE_BITS, [run.slope for run in bench.CHECK[:2]])):
        for bit in range(width):
            assert sorted((code >> bit) & 1 for code in codes) == [0, 1]
    assert {run.volts(NOMINAL) for run in bench.CHECK} == set(bench.SUPPLIES)


def compiled_model(folder):
    """The Verilog-A model compiled into folder, with a .spiceinit there that loads it."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    osdi = folder / "ladref.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ladref.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")


def test_verilog_a_model_matches_the_fit_equations(tmp_path):
    compiled_model(tmp_path)
    params = fit.card_parameters(KNOWN, 545e3)
    params.update({"idd0": 12.5e-6, "tc_idd": 1.1e-3, "g_idd": 1.2e-7, "vdd_nominal": NOMINAL})
    runs = bench.CHECK
    header = tmp_path / "header.spice"
    # the sink makes the output an implicit equation, so Newton is held tight enough to settle it far below 0.1 uV
    header.write_text(".param vdd=3.0\n.option reltol=1e-9 vntol=1e-12 abstol=1e-18\n")
    modelled = bench.points(runs, bench.run_model(tmp_path, header, params, runs, NOMINAL), NOMINAL)
    expected = synthetic(runs, idd=(12.5e-6, 1.1e-3, 1.2e-7))
    index, error = fit.worst(modelled["vref_v"], expected["vref_v"])
    assert error < 1e-7, (index, modelled["temp_c"][index], modelled["level"][index], error)
    index, error = fit.worst(modelled["vptat_v"], expected["vptat_v"])
    assert error < 1e-7, (index, modelled["temp_c"][index], modelled["level"][index], error)
    _, current = fit.worst(modelled["idd_a"], expected["idd_a"])
    assert current < 1e-10


def test_verilog_a_vptat_drives_through_r_ptat(tmp_path):
    compiled_model(tmp_path)
    plain = dict(KNOWN, v_sink=0.0)
    params = fit.card_parameters(plain, 545e3)
    lines = ["* VPTAT with 1 nA drawn", bench.card(params),
             *spice.fixture(16, 8, high="3", model=bench.MODEL), "idraw vptat 0 dc 1n", ".option reltol=1e-9",
             ".control", "set wr_vecnames", "set wr_singlescale", "dc temp 27 85 58", "wrdata vptat.txt v(vptat)",
             ".endc", ".end"]
    (tmp_path / "vptat.spice").write_text("\n".join(lines).replace("{vdd}", "3") + "\n")
    spice.run(tmp_path / "vptat.spice", tmp_path / "vptat.log")
    temps, columns = spice.read_table(tmp_path / "vptat.txt", ["v(vptat)"])
    delta = temps - 27
    r_ptat = 120 * params["r_unit"] * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    assert np.allclose(columns["v(vptat)"], fit.vptat(plain, temps) - 1e-9 * r_ptat, rtol=0, atol=1e-8)


@pytest.mark.parametrize("supply", [2.3, 3.6])
def test_verilog_a_power_down_zeroes_both_outputs_above_its_threshold(tmp_path, supply):
    compiled_model(tmp_path)
    params = fit.card_parameters(KNOWN, 545e3)
    params.update({"idd0": 12.5e-6, "tc_idd": 0.0, "g_idd": 0.0, "vdd_nominal": NOMINAL, "idd_pd": 40e-12})
    # PD swept as a share of the supply, across the threshold at 0.47 of VDD
    lines = ["* power-down input of the model", bench.card(params),
             *spice.fixture(16, 8, high=str(supply), model=bench.MODEL, pd="pd"), "vpd pd 0 dc 0",
             ".option reltol=1e-9", ".control", "set wr_vecnames", "set wr_singlescale",
             f"dc vpd 0 {supply} {supply / 100}", "wrdata pd.txt v(vref) v(vptat) i(vsupply)", ".endc", ".end"]
    (tmp_path / "pd.spice").write_text("\n".join(lines).replace("{vdd}", str(supply)) + "\n")
    spice.run(tmp_path / "pd.spice", tmp_path / "pd.log")
    pins, columns = spice.read_table(tmp_path / "pd.txt", ["v(vref)", "v(vptat)", "i(vsupply)"])
    share = pins / supply
    on, off = share < 0.44, share > 0.50
    assert on.sum() > 10 and off.sum() > 10
    # on below the threshold: the output of the equations and the working current
    assert np.allclose(columns["v(vref)"][on], columns["v(vref)"][0], rtol=0, atol=1e-9)
    assert 1.1 < columns["v(vref)"][0] < 1.3 and 0.5 < columns["v(vptat)"][0] < 0.7
    assert np.allclose(-columns["i(vsupply)"][on], 12.5e-6, rtol=1e-3)
    # off above it: both outputs at VSS, and the power-down current, not the working one
    assert np.all(np.abs(columns["v(vref)"][off]) < 1e-6) and np.all(np.abs(columns["v(vptat)"][off]) < 1e-6)
    assert np.allclose(-columns["i(vsupply)"][off], 40e-12, rtol=0.05)
    # the switch between them lies at the threshold, not at a fixed voltage
    middle = share[np.argmin(np.abs(columns["v(vref)"] - columns["v(vref)"][0] / 2))]
    assert abs(middle - 0.47) < 0.01


def test_output_equation_known_answer():
    plain = dict(KNOWN, k_ptat=1.0, vbe0=0.55, v_exp=0.0, r_switch=0.0, tc_trim=0.0, k_supply=0.0, v_leak=0.0,
                 v_sink=0.0)
    vt = fit.BOLTZMANN * (27 + 273.15) / fit.CHARGE
    r_out = 107 + 16 * plain["r_level"] + 8 * plain["r_companion"]
    r2 = 93 + 8 * plain["r_slope"]
    expected = r_out * (1.018 * vt * np.log(8) / 11 + 0.55 / r2)
    assert fit.vref(plain, 27.0, 3.0, 16, 8, 3.0) == pytest.approx(expected, rel=1e-12)
    step = fit.vref(plain, 27.0, 3.0, 17, 8, 3.0) - fit.vref(plain, 27.0, 3.0, 16, 8, 3.0)
    assert step == pytest.approx(plain["r_level"] * expected / r_out, rel=1e-12)


def test_leakage_adds_to_the_ptat_current_by_the_card_law():
    plain = dict(KNOWN, v_sink=0.0)
    without = dict(plain, v_leak=0.0)
    r_out, _ = fit.strings(plain, 27.0, 16, 8)
    room = fit.vref(plain, 27.0, 3.0, 16, 8, 3.0) - fit.vref(without, 27.0, 3.0, 16, 8, 3.0)
    assert room > 0
    # the PTAT part is r_out times the current, and the curvature moves by the pair's own share of it
    assert room == pytest.approx(r_out * plain["v_leak"], rel=0.05)
    hot = fit.vref(plain, 85.0, 3.0, 16, 8, 3.0) - fit.vref(without, 85.0, 3.0, 16, 8, 3.0)
    ratio = (85 + 273.15) / (27 + 273.15)
    vt = fit.BOLTZMANN * (85 + 273.15) / fit.CHARGE
    law = ratio ** 3.3 * np.exp(-1.12 / vt * (1 - ratio))
    assert 1900 < law < 2100
    assert hot / room == pytest.approx(law, rel=0.02)


def test_sink_lowers_the_output_past_the_units_below_its_tap():
    plain = dict(KNOWN, v_leak=0.0)
    without = dict(plain, v_sink=0.0)
    for temp in (27.0, 85.0):
        r_out, _ = fit.strings(plain, temp, 16, 8)
        below = 107 - 68
        v_open = fit.vref(without, temp, 3.0, 16, 8, 3.0)
        kelvin = temp + 273.15
        ratio, vt = kelvin / 300.15, fit.BOLTZMANN * kelvin / fit.CHARGE
        unit = 1 + 170e-6 * (temp - 27) + 0.4e-6 * (temp - 27) ** 2

        # the output where the drop across the 39 units equals the diode's current there, by bisection
        def excess(v):
            current = (plain["v_sink"] * ratio ** (2.3 / 1.018) * np.exp(-1.056 / (1.018 * vt) * (1 - ratio))
                       * np.exp(v * below / r_out / (1.018 * (1 + 1.5e-4 * (temp - 27)) * vt)) * unit)
            return v - (v_open - below * current)

        low, high = v_open - 0.01, v_open
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if excess(middle) < 0 else (low, middle)
        assert fit.vref(plain, temp, 3.0, 16, 8, 3.0) == pytest.approx(low, abs=1e-10)
        assert fit.vref(plain, temp, 3.0, 16, 8, 3.0) < v_open
    drop_room = fit.vref(without, 27.0, 3.0, 16, 8, 3.0) - fit.vref(plain, 27.0, 3.0, 16, 8, 3.0)
    drop_hot = fit.vref(without, 85.0, 3.0, 16, 8, 3.0) - fit.vref(plain, 85.0, 3.0, 16, 8, 3.0)
    # tens of microvolts at 27 C, which the level trim takes up, and tens of times that at 85 C
    assert 0 < drop_room < 50e-6
    assert drop_hot > 30 * drop_room


def test_base_emitter_voltage_falls_with_temperature():
    plain = dict(KNOWN, v_exp=0.0)
    _, ctat_room, _ = fit.currents(plain, 27.0, 16, 8)
    _, ctat_hot, _ = fit.currents(plain, 85.0, 16, 8)
    _, r2 = fit.strings(plain, 85.0, 16, 8)
    ratio = (85 + 273.15) / (27 + 273.15)
    vt = fit.BOLTZMANN * (85 + 273.15) / fit.CHARGE
    vbe = plain["vg0"] - (plain["vg0"] - plain["vbe0"]) * ratio - (plain["eta"] - 1) * vt * np.log(ratio)
    assert ctat_hot * r2 == pytest.approx(vbe, rel=1e-12)
    assert ctat_hot < ctat_room


def test_model_unit_counts_are_the_generator_table():
    text = (ROOT / "model" / "ladref.va").read_text()
    names = ("n_r1", "n_r2", "n_out", "n_tap", "n_ptat")
    counts = {name: float(re.search(rf"parameter real {name} = (\S+);", text)[1]) for name in names}
    assert counts == {"n_r1": fit.R1_UNITS, "n_r2": fit.R2_UNITS, "n_out": fit.ROUT_UNITS, "n_tap": fit.ROUT_TAP,
                      "n_ptat": fit.RPTAT_UNITS}
