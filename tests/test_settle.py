import shutil
from pathlib import Path

import pytest

from measure import spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    shutil.copy(ROOT / "benches" / "settle.inc", tmp_path)
    return tmp_path


def run_case(folder, name):
    deck = folder / f"settle_{name}.spice"
    shutil.copy(CASES / deck.name, deck)
    return spice.run(deck, folder / f"settle_{name}.log")


def test_last_entry_into_the_band(folder):
    text = run_case(folder, "overshoot")
    assert spice.read_values(text, ["startup_time_us"])["startup_time_us"] == pytest.approx(36, rel=0.01)


@pytest.mark.parametrize("name, message", [("never", "never crosses"), ("leaves", "leaves the 1 % band again")])
def test_no_settling_fails(folder, name, message):
    with pytest.raises(spice.SpiceError):
        run_case(folder, name)
    log = (folder / f"settle_{name}.log").read_text()
    assert message in log
    assert "startup_time_us =" not in log
