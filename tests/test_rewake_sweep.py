# ------------------------------------------------------------------------------
# test_rewake_sweep.py  tests of the rewake gap sweep's table
# ------------------------------------------------------------------------------
import pytest

import measure
import rewake_sweep


def sweep_folder(root, gap, t_wake, vout, printed=True):
    folder = root / f"gap_{gap}"
    log = folder / "spec" / "rewake_gap" / "ss_cold" / "command.log"
    log.parent.mkdir(parents=True)
    lines = [f"vout_at_return_v = {vout}", "t_ready_us = 1.7", "early_wake_pulses = 0"]
    if printed:
        lines.append(f"t_wake_us = {t_wake}")
    log.write_text("\n".join(lines) + "\n")
    return folder


def test_rows_in_order_of_the_gap(tmp_path):
    late = sweep_folder(tmp_path, "2.15u", 2.193, 0.056)
    early = sweep_folder(tmp_path, "1.00u", 1.732, 0.435)
    for order in ([late, early], [early, late]):
        found = rewake_sweep.rows(order, "ss_cold")
        assert [gap for gap, _ in found] == [1.0, 2.15]
        assert found[1][1]["t_wake_us"] == pytest.approx(2.193)
        assert found[0][1]["vout_at_return_v"] == pytest.approx(0.435)
    text = rewake_sweep.table(found)
    assert "| 2.15 | 0.056 | 1.700 | 2.193 | 0 |" in text


def test_gap_read_from_the_folder_name():
    assert rewake_sweep.gap_of("build/x/gap_1.85u") == pytest.approx(1.85)
    for name in ("gap_1.85", "run_1.85u", "gap_abcu"):
        with pytest.raises(measure.MeasureError):
            rewake_sweep.gap_of(name)


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        rewake_sweep.rows([tmp_path / "gap_1.00u"], "ss_cold")
    unprinted = sweep_folder(tmp_path, "1.05u", 0, 0.4, printed=False)
    with pytest.raises(measure.MeasureError, match="t_wake_us"):
        rewake_sweep.rows([unprinted], "ss_cold")
