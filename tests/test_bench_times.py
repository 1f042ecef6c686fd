# ------------------------------------------------------------------------------
# test_bench_times.py  known-answer tests of the bench run times
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import bench_times  # noqa: E402


def run_folder(path, first, last):
    path.mkdir(parents=True)
    for name, stamp in (("header.spice", first), ("run.log", last), ("deck.sp", (first + last) / 2)):
        (path / name).write_text("x")
        os.utime(path / name, (stamp, stamp))


def test_spans_add_up_per_bench(tmp_path):
    run_folder(tmp_path / "wake/tt", 1000, 1130)
    run_folder(tmp_path / "wake/ff_hot", 2000, 2070)
    run_folder(tmp_path / "iq/tt", 500, 512)
    times = bench_times.bench_times(tmp_path)
    assert times == {"iq": (1, 12), "wake": (2, 200)}


def test_empty_or_missing_folders_fail(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path / "none")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "wake/tt").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_a_link_counts_by_its_own_time(tmp_path):
    old = tmp_path / "old.vvp"
    old.write_text("x")
    os.utime(old, (10, 10))
    run_folder(tmp_path / "spec/trim/tt", 1000, 1030)
    (tmp_path / "spec/trim/tt/trim_sar.vvp").symlink_to(old)
    os.utime(tmp_path / "spec/trim/tt/trim_sar.vvp", (1001, 1001), follow_symlinks=False)
    assert bench_times.bench_times(tmp_path / "spec") == {"trim": (1, 30)}
