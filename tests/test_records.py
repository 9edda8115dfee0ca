"""Tests of the long records' arithmetic: figures read back, statistics, the mismatch draw."""

from __future__ import annotations

import numpy as np
import pytest

from lietrim import records
from lietrim.records import RecordError

from test_model import UA, ideal


def test_figures_are_read_and_garbled_ones_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# a note\nmain_code = 31\nagree_pct = 0.2444\nrow model_agreement, met\n")
    assert records.figures(str(log)) == {"main_code": 31.0, "agree_pct": 0.2444}
    log.write_text("agree_pct = 0.24.4\n")
    with pytest.raises(RecordError, match="not a figure"):
        records.figures(str(log))
    log.write_text("no figures here\n")
    with pytest.raises(RecordError, match="no figures"):
        records.figures(str(log))
    with pytest.raises(RecordError, match="no bench output"):
        records.figures(str(tmp_path / "missing.log"))
    with pytest.raises(RecordError, match="no figure ripple_pct"):
        records.need({"agree_pct": 1.0}, "ripple_pct", "here")


@pytest.mark.parametrize("worst", [[0.5, 1.0, 1.5, 2.0, np.inf], [np.inf, 2.0, 1.5, 1.0, 0.5]])
def test_statistics_of_known_dies_in_either_order(worst):
    s = records.statistics(np.array(worst))
    assert s["dies"] == 5 and s["refused"] == 1
    assert s["mean_pct"] == pytest.approx(1.25)
    assert s["sigma_pct"] == pytest.approx(np.std([0.5, 1.0, 1.5, 2.0], ddof=1))
    assert s["max_pct"] == pytest.approx(2.0)
    assert s["mean_3sigma_pct"] == pytest.approx(1.25 + 3 * 0.6454972)
    # a refused die is a miss at every limit
    assert (s["yield_3_pct"], s["yield_1.5_pct"], s["yield_1_pct"]) == (80.0, 60.0, 40.0)


def test_statistics_refuse_too_few_dies():
    with pytest.raises(RecordError):
        records.statistics(np.array([1.0]))
    with pytest.raises(RecordError, match="trimmed"):
        records.statistics(np.array([np.inf, np.inf, 0.5]))


def test_draws_follow_the_samples_mean_and_spread():
    nominal = ideal()
    d = 0.01
    up = ideal(k=nominal.k * (1 + 0.002 + d))
    down = ideal(k=nominal.k * (1 + 0.002 - d))
    pools = records.deviations(nominal, [up, down])
    rng = np.random.default_rng(1)
    k = np.array([records.draw(nominal, pools, rng).k[0] for _ in range(4000)]) / 4.0 - 1
    # two samples at mean +- d have a sample sigma of d*sqrt(2)
    assert k.mean() == pytest.approx(0.002, abs=0.001)
    assert k.std() == pytest.approx(d * np.sqrt(2), rel=0.05)
    # blocks that did not move stay put
    die = records.draw(nominal, pools, rng)
    assert die.gain == pytest.approx(nominal.gain)
    assert die.u_main == pytest.approx(nominal.u_main)


def test_a_single_sample_gives_no_covariance():
    nominal = ideal()
    pools = records.deviations(nominal, [ideal()])
    with pytest.raises(RecordError, match="two samples"):
        records.draw(nominal, pools, np.random.default_rng(1))


def die(k=4.0):
    """A die that trims: I_HTC falls 0.6 %/K, u rises 0.13 %/K, on the trim's grid."""
    temp = np.sort(np.append(np.arange(-40, 86, 5.0), 27.0))
    n = temp.size
    ones = np.ones((4, n))
    return ideal(temp_c=temp, u_main=UA * (1 + 0.0013 * (temp - 27)), il=ones * UA,
                 it=np.arange(1, 5)[:, None] * ones * UA,
                 ih=np.tile(2.1 * UA * np.exp(-0.006 * (temp - 27)), (4, 1)),
                 floor=ones * 0, gain=ones, knee=ones * 0, ceiling=ones,
                 width_lo=ones * 0.03 * UA, width_hi=ones * 0.03 * UA,
                 dac_step=(2.0 ** np.arange(5))[None, :, None] / 32 * np.ones((4, 5, n)),
                 k=np.full(n, k), main_const=np.full(n, 59 / 20),
                 main_step=(2.0 ** np.arange(6))[:, None] / 20 * np.ones((6, n)))


def _fake_runs(root, transistors, samples=3):
    """A run tree as make records leaves it, from hand-set parameters."""
    codes = "main_code = 31\nw1_code = 16\nw2_code = 13\nw3_code = 6\nw4_code = 0\n"
    model_figs = codes + ("model_worst_pct = 0.32\nripple_pct = 0.2\nagree_pct = 0.24\n"
                          "tran_worst_pct = 0.57\nthreshold_err_pct = 0.02\ndac_step_err_pct = 0.06\n")
    lin_figs = ("main_inl_lsb = 0.03\nmain_dnl_lsb = 0.06\ndac_inl_lsb = 0.0002\n"
                "dac_dnl_lsb = 0.0003\nmain_check_lsb = 0.01\ndac_check_lsb = 0.001\n")
    rng = np.random.default_rng(3)

    def folder(*parts, text="", params=None):
        path = root.joinpath(*parts)
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
        if params is not None:
            params.save(str(path / "params_1.2.csv"), "test")
        return path

    for corner in records.CORNERS:
        folder("model_corners", "spec", "model", corner, text=model_figs, params=die())
        folder("model_linearity", "spec", "model_linearity", corner, text=lin_figs)
        (root / "model_linearity" / "spec" / "model_linearity" / corner / "linearity.csv").write_text(
            "# test\ndac,code,inl_lsb,dnl_lsb\nmain,0,0,\n")
    for corner in records.RES_CROSSINGS:
        folder("model_res", "spec", "model", corner, text=model_figs)
    for i in range(1, samples + 1):
        p = die(k=4.0 * (1 + 0.005 * rng.standard_normal()))
        folder("model_mismatch", "spec", "model_blocks", f"tt_sample_{i}", text=lin_figs, params=p)
        tdir = transistors / "spec" / "trim" / f"tt_sample_{i}"
        tdir.mkdir(parents=True)
        (tdir / "command.log").write_text(f"err_1v2_pct = {0.5 + 0.1 * i}\n")
    supply = folder("model_supply", "spec", "model_supply", "tt")
    (supply / "model.csv").write_text("# test\nvdd,temp_c,model,transistors\n1.2,27,2e-05,2e-05\n")


def test_model_records_from_a_run_tree(tmp_path):
    runs, tran, out = tmp_path / "runs", tmp_path / "tran", tmp_path / "out"
    _fake_runs(runs, tran)
    assert records.write_records(str(runs), str(tran), str(out), "test", dies=20) == 0
    for name in ("model_corners", "mismatch_model", "mismatch_summary", "mismatch_transistors",
                 "linearity", "linearity_mismatch", "linearity_tt", "supply_tt"):
        assert (out / f"{name}.csv").is_file()
    corners = (out / "model_corners.csv").read_text().splitlines()
    assert corners[3] == "tt,31/16/13/6/0,0.32,0.2,0.12,0.24,0.57,0.02,0.06"
    summary = (out / "mismatch_summary.csv").read_text()
    assert "transistor_samples,mean_pct,0.7" in summary


def test_model_records_fail_on_a_missing_run(tmp_path):
    runs, tran, out = tmp_path / "runs", tmp_path / "tran", tmp_path / "out"
    _fake_runs(runs, tran)
    (runs / "model_res" / "spec" / "model" / "ff_reswcs" / "command.log").unlink()
    with pytest.raises(RecordError, match="no bench output"):
        records.write_records(str(runs), str(tran), str(out), "test", dies=20)
    _fake_runs(tmp_path / "runs2", tmp_path / "tran2")
    (tmp_path / "runs2" / "model_corners" / "spec" / "model" / "sf" / "command.log").write_text(
        "main_code = 31\n")
    with pytest.raises(RecordError, match="no figure"):
        records.write_records(str(tmp_path / "runs2"), str(tmp_path / "tran2"), str(out), "t", dies=20)


def test_collect_and_schematic_fail_on_a_missing_run(tmp_path):
    with pytest.raises(RecordError, match="values.csv"):
        records.collect(str(tmp_path), str(tmp_path / "out"), "test")
    with pytest.raises(RecordError, match="no run folder"):
        records.schematic(str(tmp_path), str(tmp_path / "out"), "test")
