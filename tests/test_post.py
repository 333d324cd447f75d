"""Bench figures from ideal column runs with known answers."""

import numpy as np
import pytest

from dulco import post
from dulco.reads import find_reads, frames
from dulco.measure import MeasureFailed
from synthetic import VDD, Row, raw, run, write

FEMTO = 1e-15


def frame(fast=True, charges=None, gain=0.01 / FEMTO, **fields):
    charges = charges if charges is not None else [0.0] * 16
    return [Row(k, fast=fast, charge=q, a1=0.05 + gain * q, a2=0.002, **fields) for k, q in enumerate(charges)]


def ramp(step=0.2 * FEMTO):
    return [k * step for k in range(16)]


def test_reads_sample_at_the_falling_strobe_edge():
    print("reading two frames of an ideal run")
    reads = find_reads(run(frame() + frame(charges=ramp())), VDD)
    assert len(reads) == 32
    assert not any(read.valid for read in reads[:16])
    second = reads[16:]
    assert [read.row for read in second] == list(range(16))
    assert second[5].charge == pytest.approx(1.0 * FEMTO)
    assert second[5].a1 == pytest.approx(0.05 + 0.01)
    assert second[5].a2 == pytest.approx(0.002)
    assert second[5].output == pytest.approx(0.058)


def test_reads_from_row_lines_and_photocurrents():
    print("reading a run that has one line a row and photocurrents")
    reads = find_reads(raw(run(frame() + frame(charges=ramp()))), VDD)
    second = reads[16:]
    assert [read.row for read in second] == list(range(16))
    assert second[7].charge == pytest.approx(1.4 * FEMTO)
    assert second[7].output == pytest.approx(0.05 + 0.014 - 0.002)


def test_reads_refuse_two_rows_at_once():
    waves = raw(run(frame()))
    waves.columns["sel3"] = waves.columns["sel2"].copy()
    with pytest.raises(MeasureFailed, match="two sel lines"):
        find_reads(waves, VDD)


def test_column_figures(tmp_path):
    print("measuring an ideal column run in both modes")
    bright = [2.0 * FEMTO] * 16
    rows = frame() + frame(fast=False, charges=ramp()) + frame(charges=ramp()) + frame(charges=bright) + frame() + frame()
    # Leave 3 mV of lag in one row of the dark frame that follows the bright one
    rows[-20].a1 += 0.003
    write(run(rows), tmp_path / "waves.txt")
    values = post.column(tmp_path, VDD)
    assert values["transfer_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["lag_mv"] == pytest.approx(3.0)
    assert values["fast_row_moves_in_row"] == 0
    assert values["gain_fast_uv_per_e"] == pytest.approx(0.01 / FEMTO * 1.602176634e-19 * 1e6)
    assert "A1-A2_mV" in (tmp_path / "ramp.txt").read_text()


def test_column_catches_a_bent_ramp_in_one_mode(tmp_path):
    low = frame(fast=False, charges=ramp())
    low[15].a1 -= 0.006
    write(run(frame() + low + frame(charges=ramp()) + frame(charges=ramp()) + frame() + frame()), tmp_path / "waves.txt")
    values = post.column(tmp_path, VDD)
    assert values["transfer_error_lp_pct"] > 10 * values["transfer_error_fast_pct"]
    assert values["transfer_error_pct"] == values["transfer_error_lp_pct"]


def test_column_fails_on_a_missing_frame(tmp_path, capsys):
    write(run(frame() + frame(fast=False, charges=ramp()) + frame(charges=ramp())), tmp_path / "waves.txt")
    assert post.main(["column", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert "transfer_error_pct = failed" in capsys.readouterr().out


def test_missing_waves_fail(tmp_path):
    assert post.main(["column", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_linearity_figures(tmp_path):
    print("measuring a ramp that clips")
    charges = np.linspace(0, 6, 32) * FEMTO
    outputs = np.minimum(charges / FEMTO * 0.06, 0.27)
    rows = frame() + [Row(k, charge=charges[2 * k], a1=outputs[2 * k], col=0.61) for k in range(16)] \
        + [Row(k, charge=charges[2 * k + 1], a1=outputs[2 * k + 1], col=0.61) for k in range(16)]
    write(run(rows), tmp_path / "waves.txt")
    values = post.linearity(tmp_path, VDD)
    assert 250 < values["range_mv"] <= 270
    assert values["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["dark_column_v"] == pytest.approx(0.61)


def settling_rows(error):
    rows = frame()
    for k, (fast, charge, paused) in enumerate([(False, 3.0, False), (False, 3.0, True), (False, 0.0, False), (False, 0.0, True),
                                               (True, 3.0, False), (True, 3.0, True), (True, 0.0, False), (True, 0.0, True)]):
        held = 0.6 - 0.1 * charge
        rows.append(Row(k, fast=fast, charge=charge * FEMTO, paused=paused, hold_s=held + (0 if paused else error), hold_r=0.7))
    return rows


@pytest.mark.parametrize("error, met", [(0.4e-3, True), (2e-3, False)])
def test_settling_figures(tmp_path, error, met):
    print(f"measuring settling with a {error * 1e3:g} mV sample error")
    write(run(settling_rows(error)), tmp_path / "waves.txt")
    values = post.settling(tmp_path, VDD)
    assert values["sample_error_lp_mv"] == pytest.approx(error * 1e3)
    assert values["sample_error_fast_mv"] == pytest.approx(error * 1e3)
    assert values["sel_period_fast_us"] == pytest.approx(1.9, abs=0.011)
    assert values["sel_period_lp_us"] == pytest.approx(13.8, abs=0.011)
    if met:
        assert values["row_cycle_lp_us"] == values["sel_period_lp_us"]
    else:
        assert values["row_cycle_lp_us"] == "failed"


def test_offset_takes_the_second_read(tmp_path):
    rows = [Row(0, a1=0.2, a2=0.15)] + [Row(k) for k in range(1, 16)] + [Row(0, a1=0.0081, a2=0.0071)]
    write(run(rows), tmp_path / "waves.txt")
    values = post.offset(tmp_path, VDD)
    assert values["residual_mv"] == pytest.approx(1.0)
    assert values["raw_a1_mv"] == pytest.approx(8.1)


@pytest.mark.parametrize("first", [True, False])
def test_current_keeps_modes_apart(tmp_path, first):
    print("averaging supply current in each mode")
    fast = [Row(k, fast=True, analog=3e-6, bias=128e-6) for k in range(4)]
    slow = [Row(k + 4, fast=False, analog=0.5e-6, bias=128e-6) for k in range(4)]
    write(raw(run(fast + slow if first else slow + fast)), tmp_path / "waves.txt")
    values = post.current(tmp_path, VDD)
    assert values["fast_ua"] == pytest.approx(4.0, rel=5e-3)
    assert values["lp_ua"] == pytest.approx(1.5, rel=5e-3)


FOLLOWER_LIST = """onoise_total = 9.0e-05
onoise_total_m.xcolumn.xcore.xfollower_s.xm1.msky130_fd_pr__pfet_01v8_lvt = 30e-6
onoise_total_m.xcolumn.xcore.xfollower_s.xm1.msky130_fd_pr__pfet_01v8_lvt_1overf = 10e-6
onoise_total_m.xcolumn.xcore.xfollower_s.xm1.msky130_fd_pr__pfet_01v8_lvt_id = 28e-6
onoise_total_m.xcolumn.xcore.xfollower_r.xm1.msky130_fd_pr__pfet_01v8_lvt = 40e-6
onoise_total_m.xcolumn.xload_r.xb1.msky130_fd_pr__pfet_01v8 = 0
onoise_total_m.xcolumn.xpixel0.xm2.msky130_fd_pr__nfet_01v8_lvt = 500e-6
"""


DOTTED_LIST = FOLLOWER_LIST.replace("onoise_total_", "onoise_total.").replace("_lvt_", "_lvt.")


def write_noise(folder, log, devices=FOLLOWER_LIST):
    (folder / "run.log").write_text(log)
    if devices is not None:
        (folder / "follower_noise.txt").write_text(devices)


@pytest.mark.parametrize("devices", [FOLLOWER_LIST, DOTTED_LIST])
def test_noise_sum_from_the_runs(tmp_path, devices):
    print("summing the noise of the three stages")
    write_noise(tmp_path, "noise_sample_v = 40e-6\nnoise_crowbar_v = 60e-6\n", devices)
    values = post.noise(tmp_path, VDD)
    assert values["follower_uv"] == pytest.approx(50.0)
    assert values["follower_devices"] == 3
    assert values["readout_uv"] == pytest.approx(np.sqrt(2 * 40**2 + 60**2 + 2 * 50**2))


@pytest.mark.parametrize("log, devices", [("", FOLLOWER_LIST), ("noise_sample_v = 40e-6\n", FOLLOWER_LIST),
                                          ("noise_sample_v = 40e-6\nnoise_crowbar_v = x\n", FOLLOWER_LIST),
                                          ("noise_sample_v = 40e-6\nnoise_crowbar_v = 60e-6\n", None),
                                          ("noise_sample_v = 40e-6\nnoise_crowbar_v = 60e-6\n", "onoise_total = 1e-5\n")])
def test_noise_refuses_broken_runs(tmp_path, log, devices):
    write_noise(tmp_path, log, devices)
    assert post.main(["noise", str(tmp_path), "--vdd", str(VDD)]) == 1


@pytest.mark.parametrize("error", [0.4e-3, 2e-3])
def test_settling_refers_samples_back_past_dark_drift(tmp_path, error):
    print("measuring settling with 0.5 mV/us of dark drift on every hold node")
    waves = run(settling_rows(error))
    drift = 0.5e3
    for read in find_reads(waves, VDD):
        if not read.valid:
            continue
        after = waves.time >= read.sel_rise
        after &= waves.time < read.a2_time + 100e-9
        waves.columns["hold_s"][after] -= drift * (waves.time[after] - read.reset_before)
        waves.columns["hold_r"][after] -= drift * (waves.time[after] - read.own_reset)
    write(waves, tmp_path / "waves.txt")
    values = post.settling(tmp_path, VDD)
    assert values["sample_error_lp_mv"] == pytest.approx(error * 1e3, abs=0.02)
    assert values["sample_error_fast_mv"] == pytest.approx(error * 1e3, abs=0.02)
    assert values["dark_drift_lp_mv_per_us"] == pytest.approx(-0.5, rel=0.01)
