import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import spice

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def quiet_init(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return tmp_path


def test_values_are_read_by_name():
    text = (CASES / "ngspice_clean.log").read_text()
    values = spice.read_values(text, ["v(xdut.vreg)", "v(vref)"])
    assert values == {"v(xdut.vreg)": pytest.approx(2.021536694), "v(vref)": pytest.approx(1.203672396)}


def test_missing_value_fails():
    text = (CASES / "ngspice_clean.log").read_text()
    with pytest.raises(spice.SpiceError, match="no value of v\\(vdd\\)"):
        spice.read_values(text, ["v(vref)", "v(vdd)"])


@pytest.mark.parametrize("printed", ["v(vref) = nan", "v(vref) = 1.2.3", "v(vref) = "])
def test_garbled_value_fails(printed):
    with pytest.raises(spice.SpiceError):
        spice.read_values(printed + "\n", ["v(vref)"])


def test_table_columns_follow_the_header():
    temps, columns = spice.read_table(CASES / "sweep.txt", ["v(vref)", "v(xdut.vreg)"])
    assert list(temps) == [27.0, 85.0]
    assert columns["v(vref)"][1] == pytest.approx(1.201235)
    assert columns["v(xdut.vreg)"][0] == pytest.approx(2.02153669)


def test_swapped_columns_fail():
    with pytest.raises(spice.SpiceError, match="not v\\(vref\\) v\\(xdut.vreg\\)"):
        spice.read_table(CASES / "sweep_swapped.txt", ["v(vref)", "v(xdut.vreg)"])


def test_complex_table():
    frequency, columns = spice.read_table(CASES / "ac.txt", ["v(xdut.xpre.gate_probe)"], complex_values=True)
    assert list(frequency) == [1.0, 10.0]
    assert columns["v(xdut.xpre.gate_probe)"][0] == pytest.approx(0.25 - 0.5j)
    assert columns["v(xdut.xpre.gate_probe)"][1] == pytest.approx(0.1 + 0.2j)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read_table(tmp_path / "absent.txt", ["v(vref)"])


def test_garbled_table_fails():
    with pytest.raises(spice.SpiceError, match="line 3 is garbled"):
        spice.read_table(CASES / "sweep_garbled.txt", ["v(vref)", "v(xdut.vreg)"])


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "header_only.txt"
    path.write_text((CASES / "sweep.txt").read_text().split("\n")[0] + "\n")
    with pytest.raises(spice.SpiceError, match="no data"):
        spice.read_table(path, ["v(vref)", "v(xdut.vreg)"])


def test_error_log_fails():
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.check((CASES / "ngspice_error.log").read_text(), "the test log")
    spice.check((CASES / "ngspice_clean.log").read_text(), "the clean log")


def test_error_inside_an_interleaved_line_fails():
    # stderr and stdout share one pipe, so a message can start in the middle of another line
    line = "OSDI(debug) n.xdut.xcore.xres.nr1: WARNING: V(i2,c) voltage is greater than specified bError: singular matrix"
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.check(line + "\n", "an interleaved log")


def test_batch_run_reads_the_divider(quiet_init):
    deck = quiet_init / "divider_print.spice"
    shutil.copy(CASES / "divider_print.spice", deck)
    text = spice.run(deck, quiet_init / "divider.log")
    assert spice.read_values(text, ["v(middle)"])["v(middle)"] == pytest.approx(0.75)


def test_batch_run_with_an_error_fails(quiet_init):
    deck = quiet_init / "broken.spice"
    shutil.copy(CASES / "broken.spice", deck)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, quiet_init / "broken.log")


def test_session_sweeps_and_alters(quiet_init):
    deck = quiet_init / "divider.spice"
    shutil.copy(CASES / "divider.spice", deck)
    with spice.Session(deck, quiet_init / "session.log") as session:
        session.command(["dc temp 27 85 58", "wrdata first.txt v(middle)"], "the first sweep")
        session.command(["alter vsupply dc = 2", "dc temp 27 27 1", "wrdata second.txt v(middle)"], "the second")
    temps, first = spice.read_table(quiet_init / "first.txt", ["v(middle)"])
    assert list(temps) == [27.0, 85.0]
    assert np.allclose(first["v(middle)"], 0.75)
    _, second = spice.read_table(quiet_init / "second.txt", ["v(middle)"])
    assert second["v(middle)"][0] == pytest.approx(0.5)


def test_session_error_fails(quiet_init):
    deck = quiet_init / "divider.spice"
    shutil.copy(CASES / "divider.spice", deck)
    with spice.Session(deck, quiet_init / "session.log") as session:
        with pytest.raises(spice.SpiceError, match="no such vector|not available"):
            session.command(["op", "print v(nowhere)"], "a print of a missing node")


def test_session_on_a_broken_deck_fails(quiet_init):
    deck = quiet_init / "broken.spice"
    shutil.copy(CASES / "broken.spice", deck)
    with pytest.raises(spice.SpiceError):
        with spice.Session(deck, quiet_init / "session.log") as session:
            session.command(["op"], "an operating point")


def test_bits_are_msb_first():
    assert spice.bits(16, 5) == [1, 0, 0, 0, 0]
    assert spice.bits(3, 4) == [0, 0, 1, 1]
    with pytest.raises(spice.SpiceError):
        spice.bits(16, 4)


def test_fixture_drives_the_codes():
    lines = spice.fixture(1, 8, high="3.6")
    assert "vtrim_level0 trim_level0_drive 0 dc 3.6" in lines
    assert "vtrim_level4 trim_level4_drive 0 dc 0" in lines
    assert "vtrim_slope3 trim_slope3_drive 0 dc 3.6" in lines
    assert "rtrim_slope3 trim_slope3_drive trim_slope3 10k" in lines


def test_fixture_ties_pd_low_unless_told():
    assert "xdut vdd 0 vref vptat 0 trim_level4" in spice.fixture(16, 8)[2].lower()
    assert spice.fixture(16, 8, model="card")[2].lower().startswith("ndut vdd 0 vref vptat 0 trim_level4")
    assert spice.fixture(16, 8, model="card", pd="pin")[2].lower().startswith("ndut vdd 0 vref vptat pin trim_")


def guessed(lines):
    found = {}
    for line in lines:
        if line.startswith(".nodeset"):
            found.update((node, float(value)) for node, value in re.findall(r"v\(([^)]+)\)=([-0-9.e]+)", line))
    return found


@pytest.mark.parametrize("temp, shift", [(85.0, -0.0986), (-20.0, 0.0799)])
def test_guess_follows_vbe_with_temperature(temp, shift):
    room, moved = guessed(spice.fixture(16, 8)), guessed(spice.fixture(16, 8, temp=temp))
    assert moved["xdut.xcore.x"] - room["xdut.xcore.x"] == pytest.approx(shift, abs=1e-4)
    assert moved["xdut.xcore.yq"] - room["xdut.xcore.yq"] == pytest.approx(shift, abs=1e-4)
    assert moved["xdut.vreg"] == room["xdut.vreg"]
    assert moved["xdut.xcore.gp"] == room["xdut.xcore.gp"]


def test_fixture_carries_the_shared_guess(tmp_path, monkeypatch):
    assert guessed(spice.fixture(16, 8)) == guessed(spice.GUESS.read_text().splitlines())
    assert ".include benches/guess.inc" in (spice.GUESS.parent / "psrr.sp").read_text()
    empty = tmp_path / "guess.inc"
    empty.write_text("* no guess here\n")
    monkeypatch.setattr(spice, "GUESS", empty)
    with pytest.raises(spice.SpiceError):
        spice.fixture(16, 8)
    monkeypatch.setattr(spice, "GUESS", tmp_path / "missing.inc")
    with pytest.raises(FileNotFoundError):
        spice.fixture(16, 8)


def test_windows_name_the_values():
    assert spice.outside_windows(1.2, 2.0) == []
    assert spice.outside_windows(0.01, 2.0) == ["VREF 0.0100 V outside 1.10 to 1.30 V"]
    assert spice.outside_windows(1.2, 1.7)[0].startswith("VREG 1.7000 V")
