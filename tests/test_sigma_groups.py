import math
import shutil
from pathlib import Path

import pytest

from measure import sigma_groups as groups
from measure import spice

CASES = Path(__file__).parent / "cases"


def runs(tmp_path, logs, seeds=None):
    """signoff's sample folders, one for each log case, with the seed of its sample."""
    for sample, log in enumerate(logs, 1):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        shutil.copy(CASES / log, folder / "run.log")
        seed = seeds[sample - 1] if seeds else sample
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} reltol=1e-4\n.end\n")
    return tmp_path


def edited(tmp_path, sample, old, new):
    log = tmp_path / f"tt_sample_{sample}" / "run.log"
    log.write_text(log.read_text().replace(old, new))


# figures

def test_values_and_sigma_known_answer(tmp_path):
    runs(tmp_path, ["sigma_clean.log"] * 3)
    edited(tmp_path, 2, "vref_uv = 1000", "vref_uv = 3000")
    edited(tmp_path, 3, "vref_uv = 1000", "vref_uv = -1000")
    values = groups.sample_values(tmp_path, 3)
    assert values == [1000.0, 3000.0, -1000.0]
    assert groups.sigma_mv(values) == pytest.approx(2.0)


def test_missing_sample_fails(tmp_path):
    runs(tmp_path, ["sigma_clean.log"] * 2)
    with pytest.raises(groups.GroupError, match="tt_sample_3"):
        groups.sample_values(tmp_path, 3)


def test_wrong_seed_fails(tmp_path):
    runs(tmp_path, ["sigma_clean.log"] * 2, seeds=[1, 1])
    with pytest.raises(groups.GroupError, match="seed 2"):
        groups.sample_values(tmp_path, 2)


@pytest.mark.parametrize("log, error", [("sigma_garbled.log", spice.SpiceError),
                                        ("sigma_dead.log", spice.SpiceError),
                                        ("sigma_twice.log", groups.GroupError)])
def test_bad_log_fails(tmp_path, log, error):
    runs(tmp_path, ["sigma_clean.log", log])
    with pytest.raises(error):
        groups.sample_values(tmp_path, 2)


def test_sigma_needs_two_finite_samples():
    with pytest.raises(groups.GroupError):
        groups.sigma_mv([1000.0])
    with pytest.raises(groups.GroupError):
        groups.sigma_mv([1000.0, float("nan")])


def test_budget_known_answer():
    rows = [groups.Row("a", "", 31, 3.0), groups.Row("b", "", 31, 4.0)]
    whole = groups.Row("whole", "", 31, 6.0)
    total, residue, error = groups.budget(rows, whole)
    assert total == pytest.approx(25.0)
    assert residue == pytest.approx(11.0)
    # one standard error of each square is sigma2 sqrt(2 / 30)
    assert error == pytest.approx(math.sqrt(9 ** 2 + 16 ** 2 + 36 ** 2) * math.sqrt(2 / 30))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_first_in_either_order(order):
    rows = [groups.Row("small", "", 30, 1.0), groups.Row("large", "", 30, 2.5)][::order]
    assert [row.name for row in groups.ranked(rows)] == ["large", "small"]


@pytest.mark.parametrize("order, sample", [(1, 2), (-1, 3)])
def test_transient_comparison_finds_the_worst_sample(order, sample):
    op = [100.0, 200.0, 300.0, 400.0][::order]
    tran = [101.0, 204.0, 300.5, 400.0][::order]
    lines, worst = groups.transient_lines(op, tran)
    assert worst == pytest.approx(4.0)
    assert f"-4.00 uV in sample {sample}," in lines[1]


def test_transient_comparison_needs_equal_counts():
    with pytest.raises(groups.GroupError):
        groups.transient_lines([1.0, 2.0], [1.0])


# copies

def test_switch_goes_ahead_of_the_comment_and_skips_other_cells():
    text = (CASES / "sigma_cells.spice").read_text()
    copy = groups.plain_copy(text, "amp", {"xin2"})
    lines = copy.split("\n")
    assert "xin1 n1 INP ts VDD sg13_hv_pmos w=10u l=10u mm_ok=0 ; pair" in lines
    assert "xin2 OUT INN ts VDD sg13_hv_pmos w=10u l=10u" in lines
    assert "xwire OUT VSS cparasitic c=5f" in lines
    assert "xr D VSS VSS rppd w=1u l=10u b=0" in lines


def test_existing_switch_fails():
    text = (CASES / "sigma_cells.spice").read_text().replace("w={bias} l=10u", "w={bias} l=10u mm_ok=1")
    with pytest.raises(groups.GroupError, match="already sets mm_ok"):
        groups.plain_copy(text, "amp", set())


def test_shared_cell_is_switched_by_each_instance():
    text = (CASES / "sigma_cells.spice").read_text()
    copy = groups.shared_copy(text, "amp")
    assert ".subckt amp VDD VSS INP INN OUT bias=1u mm_xin1=0 mm_xin2=0 mm_xtail=0" in copy
    assert "xtail ts VSS VDD VDD sg13_hv_pmos w={bias} l=10u mm_ok={mm_xtail}" in copy

    upper = groups.upper_copy(copy, "top", {"xa": [], "xb": ["xin1", "xtail"]})
    assert "xa A B C D VSS amp\n" in upper
    assert "xb A B C D VSS amp bias=2u mm_xin1=1 mm_xtail=1 $ second instance" in upper
    with pytest.raises(groups.GroupError, match="no instance xc"):
        groups.upper_copy(copy, "top", {"xc": ["xin1"]})


def test_devices_are_listed_once():
    text = (CASES / "sigma_cells.spice").read_text()
    assert groups.devices(text, "amp") == ["xin1", "xin2", "xtail"]
    with pytest.raises(groups.GroupError):
        groups.devices(text.replace("xin2", "xin1"), "amp")
    with pytest.raises(groups.GroupError):
        groups.devices(text, "missing")


def test_partition_finds_overlap_and_gaps():
    everything = {("amp", "", "xin1"), ("amp", "", "xin2"), ("amp", "", "xtail")}
    groups.check_partition("amp", {"pair": {("amp", "", "xin1"), ("amp", "", "xin2")},
                                   "tail": {("amp", "", "xtail")}}, everything)
    with pytest.raises(groups.GroupError, match="in both"):
        groups.check_partition("amp", {"pair": {("amp", "", "xin1"), ("amp", "", "xin2")},
                                       "tail": {("amp", "", "xtail"), ("amp", "", "xin1")}}, everything)
    with pytest.raises(groups.GroupError, match="in no group"):
        groups.check_partition("amp", {"pair": {("amp", "", "xin1")}}, everything)


def test_transient_deck_prints_microvolts():
    text = (Path(__file__).parent.parent / "benches" / "mismatch.sp").read_text()
    deck = groups.transient_deck(text)
    assert 'echo "vref_uv = $&vref_uv"\n.endc' in deck
    with pytest.raises(groups.GroupError):
        groups.transient_deck(text.replace(".endc", ""))
