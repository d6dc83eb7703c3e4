import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "pixel"))
import vb_windows  # noqa: E402

PASSED = "qd_shift_pct = 1.1\ndrive_shift_pct = 1.3\ndim_level_v = {level}\nsat_ratio = 1.04\n"
FAILED = "qd_shift_pct = {qd}\ndrive_shift_pct = {drive}\nerror: the pass device drive of cell 1_dim moves 9.00 % from its value\n"


def run(folder, name, text):
    path = folder / name
    path.mkdir()
    (path / "post.log").write_text(text)


def test_window_spans_the_passing_biases(tmp_path):
    run(tmp_path, "tt_vbx_0.6", PASSED.format(level=0.68))
    run(tmp_path, "tt_vbx_0.5", PASSED.format(level=0.60))
    run(tmp_path, "tt_vbx_0.45", FAILED.format(qd=2.0, drive=8.0))
    run(tmp_path, "tt_vbx_0.7", FAILED.format(qd=9.0, drive=1.0))
    lines = vb_windows.windows(vb_windows.read_runs(tmp_path))
    assert lines == ["tt.vb_v = 0.5 to 0.6, level_100p_v = 0.6 to 0.68, runs 2 of 4"]


@pytest.mark.parametrize("first, second", [((3.0, 7.0), (8.0, 2.0)), ((8.0, 2.0), (3.0, 7.0))])
def test_no_window_gives_the_least_worse_shift(tmp_path, first, second):
    run(tmp_path, "ss_cold_vbx_0.55", FAILED.format(qd=first[0], drive=first[1]))
    run(tmp_path, "ss_cold_vbx_0.6", FAILED.format(qd=second[0], drive=second[1]))
    bias = "0.55" if max(first) < max(second) else "0.6"
    assert vb_windows.windows(vb_windows.read_runs(tmp_path)) == [f"ss_cold.vb_v = none; least worse shift 7 % at vb {bias} V"]


def test_corners_are_kept_apart(tmp_path):
    run(tmp_path, "ff_hot_low_vbx_0.5", FAILED.format(qd=1.8, drive=6.97))
    run(tmp_path, "ff_vbx_0.5", PASSED.format(level=0.7))
    assert [line.split(".")[0] for line in vb_windows.windows(vb_windows.read_runs(tmp_path))] == ["ff", "ff_hot_low"]


@pytest.mark.parametrize("name, text, message", [
    ("tt_0.5", PASSED.format(level=0.6), "not a CORNER_vbx_VOLTS"),
    ("tt_vbx_0.5", None, "no post.log"),
    ("tt_vbx_0.5", "qd_shift_pct = 1.0\nerror: the run stopped\n", "neither passed nor gives both shifts"),
    ("tt_vbx_0.5", "sat_ratio = 1.04\n", "gives no dim_level_v"),
])
def test_bad_runs_fail(tmp_path, name, text, message):
    if text is None:
        (tmp_path / name).mkdir()
    else:
        run(tmp_path, name, text)
    with pytest.raises(vb_windows.WindowError, match=message):
        vb_windows.read_runs(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(vb_windows.WindowError, match="holds no runs"):
        vb_windows.read_runs(tmp_path)
    assert vb_windows.main(["vb_windows.py", str(tmp_path)]) == 1
