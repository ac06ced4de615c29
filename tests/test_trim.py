import shutil
from pathlib import Path

import pytest

from measure import spice, trim
from model import ptat

CASES = Path(__file__).parent / "cases"


class Synthetic:
    """VREF(T, level, slope) with a straight level trim, a straight slope trim and a parabola in temperature."""

    def __init__(self, level_step, slope_step, level_best, slope_best, curvature=-1.2e-7, dead_below=None,
                 ptat_supply=0.0):
        self.level_step, self.slope_step, self.curvature = level_step, slope_step, curvature
        self.level_best, self.slope_best = level_best, slope_best
        self.dead_below = dead_below
        self.ptat_supply = ptat_supply
        self.calls = []

    def vptat(self, temp, volts=3.0):
        # the card's emission coefficient law on 0.6 V at 27 C, and a relative change per volt of supply
        return (0.6 * ptat.shape(temp + 273.15, ptat.TNF) / ptat.shape(300.15, ptat.TNF)
                * (1 + self.ptat_supply * (volts - 3.0)))

    def vref(self, temp, level, slope):
        rise = 1.2 * self.slope_step * (slope - self.slope_best) * (temp - 27) + self.curvature * (temp - 27) ** 2
        # at slope_best the rise from 27 to 85 C is exactly the search's target
        rise -= self.curvature * (85 - 27) * (temp - 27)
        rise += trim.SLOPE_TARGET * (temp - 27) / (85 - 27)
        return 1.2 + self.level_step * (level - self.level_best) + rise

    def sweep(self, level, slope, start, stop, step):
        self.calls.append((level, slope, start, stop, step))
        points = []
        for temp in trim.temperatures(start, stop, step):
            vref = self.vref(temp, level, slope)
            if self.dead_below is not None and temp < self.dead_below:
                vref = 0.02
            points.append(trim.Point(temp, vref, 2.0, self.vptat(temp)))
        return points

    def supply_sweep(self, level, slope, volts, temps):
        self.calls.append((level, slope, volts, tuple(temps)))
        return [trim.Point(temp, self.vref(temp, level, slope), 2.0, self.vptat(temp, volts)) for temp in temps]


@pytest.mark.parametrize("level_step", [2e-3, -2e-3])
@pytest.mark.parametrize("slope_step", [8e-6, -8e-6])
def test_search_finds_the_known_pair(level_step, slope_step):
    # the best codes sit 0.3 of a step from a whole code, so a neighbour is never as good
    bench = Synthetic(level_step, slope_step, level_best=9.3, slope_best=10.7)
    result = trim.trim(bench)
    assert result.figures["slope_code"] == 11
    assert result.figures["level_code"] == 9
    assert result.figures["vref_trim_v"] == pytest.approx(1.2 - 0.3 * level_step, abs=1e-9)
    assert result.evaluations <= 2 + 1 + trim.EVALUATIONS * 2 + 2


def test_untrimmed_figures_are_known():
    bench = Synthetic(2e-3, 8e-6, level_best=9.3, slope_best=10.7)
    result = trim.trim(bench)
    v_room = bench.vref(27, 16, 8)
    v_hot = bench.vref(85, 16, 8)
    assert result.figures["vref_centre_v"] == pytest.approx(1.2 + 2e-3 * 6.7)
    # 2.7 codes below the best at 8 ppm/C a code, plus the target rise, and nothing from the cancelled curvature
    target_ppm = trim.SLOPE_TARGET / (v_room * 58) * 1e6
    assert result.figures["slope_centre_ppm"] == pytest.approx(-2.7 * 8 * 1.2 / v_room + target_ppm, rel=1e-9)
    assert result.figures["slope_centre_ppm"] == pytest.approx((v_hot - v_room) / (v_room * 58) * 1e6)


def test_trimmed_box_tc_is_known():
    bench = Synthetic(2e-3, 8e-6, level_best=9.3, slope_best=10.7)
    result = trim.trim(bench)
    vrefs = [bench.vref(temp, 9, 11) for temp in [*trim.temperatures(-20, 85, 5), 27]]
    expected = (max(vrefs) - min(vrefs)) / (bench.vref(27, 9, 11) * 105) * 1e6
    assert result.figures["tc_trim_ppm"] == pytest.approx(expected, rel=1e-9)
    assert [point.temp for point in result.sweep] == sorted([*trim.temperatures(-20, 85, 5), 27.0])


def test_box_and_slope_formulas():
    assert trim.box_ppm([1.2, 1.2012, 1.1994], 1.2) == pytest.approx(0.0018 / (1.2 * 105) * 1e6)
    assert trim.slope_ppm(1.2, 1.2 + 1.2 * 58 * 10e-6) == pytest.approx(10.0)
    assert trim.slope_ppm(1.2, 1.2 - 1.2 * 58 * 10e-6) == pytest.approx(-10.0)


def test_prediction_is_a_straight_line():
    assert trim.predict((8, 1.0e-3), (12, 3.0e-3), 0.0, 16) == (6, pytest.approx(0.5e-3))
    assert trim.predict((8, 1.0e-3), (12, -1.0e-3), 0.0, 16) == (10, pytest.approx(-0.5e-3))
    assert trim.predict((16, 1.19), (24, 1.206), 1.2, 32)[0] == 21
    assert trim.predict((8, 1.0e-3), (12, 3.0e-3), -1.0, 16)[0] == 0


def test_flat_trim_fails():
    with pytest.raises(trim.TrimError, match="no effect"):
        trim.predict((8, 1.0e-3), (12, 1.0e-3), 0.0, 16)


def test_straight_search_needs_no_walk():
    values = {code: 0.5e-3 * (code - 5.2) for code in range(16)}
    chosen, measured, spent = trim.search(values.__getitem__, 8, values[8], 12, 0.0, 16)
    assert chosen == 5
    assert sorted(measured) == [4, 5, 6, 8, 12]
    assert spent == 4


def test_search_walks_past_a_poor_guess():
    # a bend between the probes leaves the guess 3 codes short
    values = {code: 1.0e-3 * (code - 8) if code >= 8 else 0.25e-3 * (code - 8) - 0.3e-3 for code in range(16)}
    chosen, _, spent = trim.search(values.__getitem__, 12, values[12], 10, -1.2e-3, 16)
    assert chosen == 4
    assert spent <= trim.EVALUATIONS


def test_search_keeps_to_its_budget():
    values = {code: 1e-3 * code for code in range(32)}
    bent = {**values, 20: 0.002}
    _, _, spent = trim.search(bent.__getitem__, 16, bent[16], 24, 0.0, 32, budget=3)
    assert spent == 3


@pytest.mark.parametrize("order", [[3, 4], [4, 3]])
def test_best_does_not_depend_on_order(order):
    values = {3: 1.2021, 4: 1.1995}
    measured = {code: values[code] for code in order}
    assert trim.best(measured, 1.2, 16) == 4


@pytest.mark.parametrize("order", [[14, 18], [18, 14]])
def test_equal_errors_go_to_the_centre(order):
    # errors of exactly a quarter either way, so only the distance to the centre code decides
    values = {14: 0.75, 18: 1.25}
    measured = {code: values[code] for code in order}
    assert trim.best(measured, 1.0, 17) == 18
    assert trim.best(measured, 1.0, 15) == 14


def test_dead_point_fails_with_its_values():
    bench = Synthetic(2e-3, 8e-6, level_best=9.3, slope_best=10.7, dead_below=-10)
    with pytest.raises(trim.TrimError, match="-20 C: VREF 0.0200 V outside"):
        trim.trim(bench)


def test_short_sweep_fails():
    class Short(Synthetic):
        def sweep(self, *arguments):
            return super().sweep(*arguments)[:-1]

    with pytest.raises(trim.TrimError, match="returned"):
        trim.trim(Short(2e-3, 8e-6, 9.3, 10.7))


class Scripted:
    """A session that answers each batch by copying a prepared wrdata file, or none."""

    def __init__(self, folder, case):
        self.folder, self.case = folder, case
        self.batches = []

    def command(self, lines, where):
        self.batches.append(lines)
        if self.case:
            (table,) = [line.split()[1] for line in lines if line.startswith("wrdata ")]
            shutil.copy(CASES / self.case, self.folder / table)
        return ""


def test_bench_reads_its_sweep(tmp_path):
    session = Scripted(tmp_path, "sweep_ptat.txt")
    points = trim.SpiceBench(session, "3.6", tmp_path).sweep(16, 1, 27, 85, 58)
    assert [point.temp for point in points] == [27.0, 85.0]
    assert points[1].vref == pytest.approx(1.201235)
    assert points[1].vptat == pytest.approx(0.72291)
    lines = session.batches[0]
    assert "alter vtrim_level4 dc = 3.6" in lines and "alter vtrim_level0 dc = 0" in lines
    assert "alter vtrim_slope0 dc = 3.6" in lines and "alter vtrim_slope3 dc = 0" in lines
    assert "dc temp 27 85 58" in lines


def test_bench_without_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        trim.SpiceBench(Scripted(tmp_path, None), "3.0", tmp_path).sweep(16, 8, 27, 85, 58)


def test_bench_with_garbled_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="garbled"):
        trim.SpiceBench(Scripted(tmp_path, "sweep_ptat_garbled.txt"), "3.0", tmp_path).sweep(16, 8, 27, 85, 58)


def test_bench_sets_the_supply_and_back(tmp_path):
    session = Scripted(tmp_path, "sweep_ptat.txt")
    trim.SpiceBench(session, "3.6", tmp_path).supply_sweep(16, 1, 2.3, (27.0, 85.0))
    lines = session.batches[0]
    assert lines[0] == "alter vsupply dc = 2.3" and "alter vtrim_level4 dc = 2.3" in lines
    assert "dc temp 27 85 58" in lines
    assert lines.index("alter vsupply dc = 3.6") > lines.index("dc temp 27 85 58")
    assert lines[-1] == "alter vtrim_slope0 dc = 3.6"


def test_sensor_figures_are_known():
    # a flat VREF leaves the card's law alone in the ratio: the TNF conversion reads it exactly and the straight
    # line is out by 0.70 C at -20 C
    bench = Synthetic(2e-3, 8e-6, level_best=9.0, slope_best=11.0, curvature=0.0)
    result = trim.trim(bench)
    assert result.figures["ptat_v"] == pytest.approx(0.6, rel=1e-12)
    assert result.figures["ptat_err_c"] < 0.005
    assert result.figures["ptat_err_linear_c"] == pytest.approx(0.70, abs=0.02)
    assert result.figures["ptat_line_c"] == pytest.approx(0.0, abs=1e-9)


def test_sensor_figures_come_from_the_trimmed_sweep():
    bench = Synthetic(2e-3, 8e-6, level_best=9.3, slope_best=10.7)
    result = trim.trim(bench)
    temps = [*trim.temperatures(-20, 85, 5), 27.0]
    expected = ptat.sensor_errors(temps, [bench.vref(temp, 9, 11) for temp in temps], [bench.vptat(temp) for temp in temps])
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("per_volt", [1e-4, -1e-4])
def test_line_figure_is_known(per_volt):
    # 1e-4 of VPTAT per volt over 1.3 V moves the ratio by 1.3e-4 of g(T), which reads as 1.3e-4 g / g' and is
    # largest at 85 C
    bench = Synthetic(2e-3, 8e-6, level_best=9.3, slope_best=10.7, ptat_supply=per_volt)
    result = trim.trim(bench)
    hot = 358.15
    reading = 1.3e-4 * ptat.shape(hot, ptat.TNF) / (1 + ptat.TNF * (2 * hot - 300.15))
    assert result.figures["ptat_line_c"] == pytest.approx(reading, rel=2e-3)
    assert (9, 11, 2.3, (-20.0, 85.0)) in bench.calls and (9, 11, 3.6, (-20.0, 85.0)) in bench.calls


def test_dead_temperature_output_fails():
    class Dead(Synthetic):
        def vptat(self, temp, volts=3.0):
            return 0.0 if temp > 80 else super().vptat(temp, volts)

    with pytest.raises(trim.TrimError, match="temperature output"):
        trim.trim(Dead(2e-3, 8e-6, 9.3, 10.7))


def test_command_without_settings_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1
    assert "error: trim: SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_without_circuits_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim.main() == 1
    assert "core.spice is missing" in capsys.readouterr().err


def test_bow_of_a_parabola_is_known():
    # c (T - 32.5)^2 over -20 to 85 C: no line tilts a symmetric parabola, so the box is its whole rise c 52.5^2
    temps = trim.temperatures(-20, 85, 0.5)
    for curvature in (1e-7, -1e-7):
        vrefs = [1.2 + curvature * (temp - 32.5) ** 2 + 3e-5 * temp for temp in temps]
        expected = abs(curvature) * 52.5 ** 2 / (1.2 * 105) * 1e6
        assert trim.bow_ppm(temps, vrefs, 1.2) == pytest.approx(expected, rel=1e-9)


def test_bow_ignores_slope_and_sees_a_hook():
    temps = trim.temperatures(-20, 85, 5)
    straight = [1.2 + 8e-6 * temp for temp in temps]
    assert trim.bow_ppm(temps, straight, 1.2) == pytest.approx(0.0, abs=1e-9)

    # one point 0.3 mV up at 85 C: the best line tilts until the -20 C end and the hook stand equally above
    # the 80 C point, which leaves 100/105 of the hook
    hooked = straight[:-1] + [straight[-1] + 0.3e-3]
    expected = 0.3e-3 * 100 / 105 / (1.2 * 105) * 1e6
    assert trim.bow_ppm(temps, hooked, 1.2) == pytest.approx(expected, rel=1e-9)
    assert trim.bow_ppm(temps[::-1], hooked[::-1], 1.2) == pytest.approx(expected, rel=1e-9)


def test_trimmed_bow_is_reported():
    bench = Synthetic(2e-3, 8e-6, level_best=9.3, slope_best=10.7)
    result = trim.trim(bench)
    temps = [point.temp for point in result.sweep]
    vrefs = [point.vref for point in result.sweep]
    assert result.figures["tc_bow_ppm"] == pytest.approx(trim.bow_ppm(temps, vrefs, bench.vref(27, 9, 11)))
    # the synthetic curvature of -1.2e-7 V/C^2 over -20 to 85 C, a little less on the 5 C grid that misses the
    # vertex of the residual
    assert result.figures["tc_bow_ppm"] == pytest.approx(1.2e-7 * 52.5 ** 2 / (bench.vref(27, 9, 11) * 105) * 1e6,
                                                         rel=5e-3)


@pytest.mark.parametrize("temps, vrefs", [([27.0, 85.0], [1.2, 1.2]), ([0.0, 27.0, 85.0], [1.2, 1.2]),
                                          ([0.0, 27.0, 85.0], [1.2, float("nan"), 1.2]),
                                          ([27.0, 27.0, 85.0], [1.2, 1.2, 1.2])])
def test_bow_refuses_short_or_garbled_input(temps, vrefs):
    with pytest.raises(trim.TrimError):
        trim.bow_ppm(temps, vrefs, 1.2)
