import pytest

from measure import trim_mismatch

ROW = {"tc_centre_ppm": 11.8, "slope_code": 9, "level_code": 15, "vref_trim_v": 1.20036, "tc_trim_ppm": 5.48,
       "tc_bow_ppm": 3.95, "ptat_v": 0.6006, "ptat_err_c": 0.05}


def write_sample(folder, seed, values, extra=""):
    path = folder / "spec" / "trim" / f"tt_sample_{seed}"
    path.mkdir(parents=True)
    text = "trim: 10 sweeps\n" + "".join(f"{name} = {value}\n" for name, value in values.items()) + extra
    (path / "command.log").write_text(text)
    return path


def test_summary_known_answer():
    rows = [dict(ROW, tc_trim_ppm=tc, vref_trim_v=vref)
            for tc, vref in ((2.0, 1.2005), (6.0, 1.1990), (3.0, 1.2001))]
    result = trim_mismatch.summary(rows)
    assert result["tc_trim_median"] == pytest.approx(3.0)
    assert result["tc_trim_worst"] == pytest.approx(6.0)
    assert result["tc_trim_worst_at"] == 1
    assert result["vref_error_median"] == pytest.approx(0.5e-3)
    assert result["vref_error_worst"] == pytest.approx(1.0e-3)
    assert result["vref_error_worst_at"] == 1


@pytest.mark.parametrize("order", [(0.31, 0.04, 0.12), (0.12, 0.04, 0.31)])
def test_reading_error_worst_in_either_order(order):
    result = trim_mismatch.summary([dict(ROW, ptat_err_c=value) for value in order])
    assert result["ptat_err_median"] == pytest.approx(0.12)
    assert result["ptat_err_worst"] == pytest.approx(0.31)
    assert result["ptat_err_worst_at"] == order.index(0.31)


@pytest.mark.parametrize("order", [(4.1, 2.2), (2.2, 4.1)])
def test_worst_in_either_order(order):
    rows = [dict(ROW, tc_trim_ppm=tc) for tc in order]
    result = trim_mismatch.summary(rows)
    assert result["tc_trim_worst"] == 4.1
    assert result["tc_trim_worst_at"] == order.index(4.1)


def test_samples_read_in_seed_order(tmp_path):
    write_sample(tmp_path, 10002, dict(ROW, tc_trim_ppm=7.0))
    write_sample(tmp_path, 10001, dict(ROW, tc_trim_ppm=1.0))
    folders = trim_mismatch.samples(tmp_path)
    assert [path.name for path in folders] == ["tt_sample_10001", "tt_sample_10002"]
    rows = [trim_mismatch.read_sample(path / "command.log") for path in folders]
    assert [row["tc_trim_ppm"] for row in rows] == [1.0, 7.0]
    assert "worst 7.00 ppm/C (tt_sample_10002)" in trim_mismatch.report([path.name for path in folders], rows)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(trim_mismatch.SummaryError):
        trim_mismatch.samples(tmp_path)
    with pytest.raises(trim_mismatch.SummaryError):
        trim_mismatch.summary([])

    short = dict(ROW)
    del short["tc_bow_ppm"]
    path = write_sample(tmp_path, 10001, short)
    with pytest.raises(trim_mismatch.SummaryError):
        trim_mismatch.read_sample(path / "command.log")

    without_reading = dict(ROW)
    del without_reading["ptat_err_c"]
    path = write_sample(tmp_path, 10003, without_reading)
    with pytest.raises(trim_mismatch.SummaryError):
        trim_mismatch.read_sample(path / "command.log")

    garbled = write_sample(tmp_path, 10002, dict(ROW, tc_trim_ppm="5.4x"))
    with pytest.raises(trim_mismatch.SummaryError):
        trim_mismatch.read_sample(garbled / "command.log")
    with pytest.raises(trim_mismatch.SummaryError):
        trim_mismatch.read_sample(tmp_path / "nowhere" / "command.log")
    assert trim_mismatch.main([str(tmp_path)]) == 1
