import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import selft  # noqa: E402

EXTRACTION = """* core_curv, extracted by Magic
.subckt core_curv VREG VSS IQ3 IQ4 VREF
X0 e3 IQ3 IQ3 VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=2u
X1 e3 e3 VSS VSS npn13g2 nx=1
X2 IQ4 IQ4 VSS VSS npn13g2 nx=1
Cw0 VSS IQ4 1.2e-15
.ends core_curv
"""


def test_every_npn_and_nothing_else():
    text, count = selft.without_self_heating(EXTRACTION, "core_curv")
    lines = text.splitlines()
    assert count == 2
    assert "X1 e3 e3 VSS VSS npn13g2 nx=1 selft=0" in lines
    assert "X2 IQ4 IQ4 VSS VSS npn13g2 nx=1 selft=0" in lines
    assert [line for line in lines if "sg13_hv_nmos" in line] == [EXTRACTION.splitlines()[2]]
    assert lines[0].startswith("* selft=0 added to 2 npn13G2")
    assert [line.removesuffix(" selft=0") for line in lines[1:]] == EXTRACTION.splitlines()


def test_other_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit core_npn"):
        selft.without_self_heating(EXTRACTION, "core_npn")


def test_no_npn_fails():
    with pytest.raises(ValueError, match="holds no npn13G2"):
        selft.without_self_heating(EXTRACTION.replace("npn13g2", "resistor"), "core_curv")


def test_selft_already_set_fails():
    with pytest.raises(ValueError, match="already sets selft"):
        selft.without_self_heating(EXTRACTION.replace("X2 IQ4 IQ4 VSS VSS npn13g2 nx=1",
                                                      "X2 IQ4 IQ4 VSS VSS npn13g2 nx=1 selft=1"), "core_curv")


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(selft, "SOURCE", tmp_path)
    monkeypatch.setattr(selft, "TARGET", tmp_path / "out")
    assert selft.main(["core_curv"]) == 1
    assert selft.main([]) == 2
