# Datasheet plot readers

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_spread_of_two_samples():
    print("mean 2, sigma sqrt(2)")
    low, high = plots.spread([1.0, 3.0])
    assert low == pytest.approx(2.0 - 3 * np.sqrt(2.0))
    assert high == pytest.approx(2.0 + 3 * np.sqrt(2.0))
    assert plots.spread([3.0, 1.0]) == pytest.approx((low, high))


def test_spread_needs_two_samples():
    print("one sample is refused")
    with pytest.raises(plots.PlotError):
        plots.spread([1.0])


def test_figures_take_the_last_print(tmp_path):
    print("two prints of one figure, the later one counts")
    log = tmp_path / "run.log"
    log.write_text("thr_hi_err_mv = 4.0\nnoise\nthr_hi_err_mv = -7.5\nthr_lo_err_mv = 2\n")
    values = plots.read_figures(str(log), ["thr_hi_err_mv", "thr_lo_err_mv"])
    assert values == {"thr_hi_err_mv": -7.5, "thr_lo_err_mv": 2.0}


def test_missing_or_garbled_figure_fails(tmp_path):
    print("a missing figure and a value that is not a number")
    log = tmp_path / "run.log"
    log.write_text("thr_hi_err_mv = 4.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_figures(str(log), ["thr_hi_err_mv", "thr_lo_err_mv"])
    log.write_text("thr_hi_err_mv = four\n")
    with pytest.raises(plots.PlotError):
        plots.read_figures(str(log), ["thr_hi_err_mv"])


def test_run_folders_by_corner_rate_and_sample(tmp_path):
    print("folders of signoff run and signoff sim")
    top = tmp_path / "oropipe" / "spec" / "comparator"
    for name in ("tt_fs_msps_40", "ss_hot_fs_msps_10.0", "tt_sample_3"):
        (top / name).mkdir(parents=True)
    found = plots.run_folders(str(tmp_path), "oropipe", "comparator")
    assert set(found) == {("tt", 40, None), ("ss_hot", 10, None), ("tt", None, 3)}
    (top / "nokit_fs_msps_40").mkdir()
    with pytest.raises(plots.PlotError):
        plots.run_folders(str(tmp_path), "oropipe", "comparator")


def test_csv_with_a_wrong_header_fails(tmp_path):
    print("header and values of a model CSV")
    table = tmp_path / "model_inl.csv"
    table.write_text("code,dnl_lsb,inl_lsb\n1,0.1,-0.2\n2,-0.1,0.3\n")
    data = plots.read_csv(str(table), ("code", "dnl_lsb", "inl_lsb"))
    assert data["inl_lsb"] == pytest.approx([-0.2, 0.3])
    table.write_text("code,inl_lsb,dnl_lsb\n1,0.1,-0.2\n")
    with pytest.raises(plots.PlotError):
        plots.read_csv(str(table), ("code", "dnl_lsb", "inl_lsb"))
