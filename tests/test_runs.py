# ----------------------------------------------------------------------------
# test_runs.py    figures and status of recorded transistor runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from sweeps.runs import RunFailed, RunFolder, figures, status


def test_figures_and_garbled_figure():
    text = "note: a line\nlowest_db = 16.19\nnote: x = 1\nlowest_hz = 1e+07\n"
    assert figures(text) == {"lowest_db": 16.19, "lowest_hz": 1e7}
    with pytest.raises(RunFailed):
        figures("edge_khz = nan\n")
    with pytest.raises(RunFailed):
        figures("edge_khz = 4x\n")


def test_status_of_a_run(tmp_path):
    log = tmp_path / "band_edge-tt.log"
    assert status(log) == "no log of the run"
    log.write_text("band_edge tt: ngspice: Error: no such vector\nexit 1\n")
    assert status(log) == "exit 1, band_edge tt: ngspice: Error: no such vector"
    log.write_text("band_edge tt: passband_db=0.06\n")
    assert "without an exit status" in status(log)
    log.write_text("band_edge tt: passband_db=0.06\nexit 0\n")
    assert status(log) is None


def test_run_folder(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "post.log").write_text("edge_khz = 43.1\n")
    (folder / "run.sp").write_text("* run at tt, 1.8 v, 27 c\n")
    (folder / "band.txt").write_text("frequency i(vprobe)\n1 2\n10 3\n")
    run = RunFolder(folder, "tt", None)
    assert run.figures("edge_khz") == {"edge_khz": 43.1}
    with pytest.raises(RunFailed, match="lacks passband_db"):
        run.figures("passband_db")
    assert run.conditions() == "tt, 1.8 v, 27 c"
    f, h = run.load("band.txt", "i(vprobe)")
    assert np.allclose(f, [1, 10]) and np.allclose(h, [2, 3])
    with pytest.raises(RunFailed, match="exit 1"):
        RunFolder(folder, "tt", "exit 1").figures("edge_khz")
