# ----------------------------------------------------------------------------
# test_bench.py    run folder, loading and figure output of the bench scripts
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from leapfrog import bench

WRDATA = """ time i(vprobe) v(env)
 0.0 1.0e-9 0.0
 1.0e-3 2.0e-9 5.0e-9
 2.0e-3 -3.0e-9 1.0e-8
"""


def test_load_returns_scale_then_vectors(tmp_path, monkeypatch):
    (tmp_path / "run.txt").write_text(WRDATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, envelope, output = bench.load("run.txt", "v(env)", "i(vprobe)")
    assert t.tolist() == [0.0, 1e-3, 2e-3]
    assert envelope.tolist() == [0.0, 5e-9, 1e-8]
    assert output.tolist() == [1e-9, 2e-9, -3e-9]


def test_load_fails_without_run_folder_or_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.load("run.txt", "i(vprobe)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        bench.load("missing.txt", "i(vprobe)")


def test_report_prints_name_equals_value(capsys):
    bench.report("dr_db", 57.61734)
    assert capsys.readouterr().out == "dr_db = 57.6173\n"
    bench.report("offset_pct", -0.000206)
    assert capsys.readouterr().out == "offset_pct = -0.000206\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "garbled"])
def test_report_refuses_a_value_that_is_not_a_number(value):
    with pytest.raises((SystemExit, ValueError)):
        bench.report("dr_db", value)


def test_passband_sign_follows_the_top_of_the_sweep():
    h = np.array([0.01 + 0.1j, 0.5 + 0.5j, 0.99 + 0.01j])
    assert bench.passband_sign(h) == 1.0
    assert bench.passband_sign(-h) == -1.0
