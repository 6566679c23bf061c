import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import bench_times  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))


def test_spans_add_up_by_bench_and_corner(tmp_path):
    make_run(tmp_path / "wake" / "tt", 1000, 1300)
    make_run(tmp_path / "mismatch" / "tt" / "s1", 1000, 1012)
    make_run(tmp_path / "mismatch" / "tt" / "s2", 2000, 2010)
    make_run(tmp_path / "wake" / "ss_cold", 0, 420)
    make_run(tmp_path / "mismatch" / "tt_sample_3", 0, 30)
    seconds = bench_times.table(tmp_path)
    assert seconds == {("wake", "tt"): 300, ("wake", "ss_cold"): 420, ("mismatch", "tt"): 52}


def test_empty_run_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err
