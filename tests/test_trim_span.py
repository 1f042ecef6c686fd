# ------------------------------------------------------------------------------
# test_trim_span.py  known-answer tests of the trim span summary
# ------------------------------------------------------------------------------
import pytest

import measure
import trim_span


def log(tmp_path, name, code, untrimmed, range_error=0):
    path = tmp_path / name / "command.log"
    path.parent.mkdir()
    path.write_text(f"code = {code}\nrange_error = {range_error}\nvth_untrimmed_v = {untrimmed}\n")
    return path


def test_spread_of_known_samples():
    mean, sigma, spread = trim_span.spread_codes([1.18, 1.20, 1.22])
    assert mean == pytest.approx(1.20)
    assert sigma == pytest.approx(0.02)
    assert spread == pytest.approx(3.75)


def test_spare_codes_at_both_ends():
    assert trim_span.spare(9, 2.0) == pytest.approx((6.0, 3.0))
    assert trim_span.spare(3, 2.5) == pytest.approx((-0.5, 8.5))
    assert trim_span.spare(12, 2.5) == pytest.approx((8.5, -0.5))


def test_read_run(tmp_path):
    run = trim_span.read_run(log(tmp_path, "sf", 13, 1.131, 1))
    assert run == {"code": 13, "range_error": 1, "untrimmed": pytest.approx(1.131)}


def test_one_sample_fails():
    with pytest.raises(measure.MeasureError):
        trim_span.spread_codes([1.2])


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = x\n")
    with pytest.raises(measure.MeasureError):
        trim_span.read_run(path)


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"] + [f"vth_untrimmed,{where} temp=27.0,{value},V,schematic"
                                                for where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_farthest_in_both_orders(tmp_path):
    assert trim_span.farthest(values(tmp_path, [("sf", 1.18), ("fs", 1.23)])) == "fs"
    assert trim_span.farthest(values(tmp_path, [("fs", 1.23), ("sf", 1.18)])) == "fs"
    assert trim_span.farthest(values(tmp_path, [("fs", 1.21), ("sf", 1.17)])) == "sf"


def test_farthest_without_rows_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim_span.farthest(values(tmp_path, []))
