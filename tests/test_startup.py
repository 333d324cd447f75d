"""Bias start-up time from power-up ramps with known answers."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dulco import post
from dulco.measure import MeasureFailed
from dulco.waves import WaveError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
RAMP_START = 1e-6
RAMP_TIME = 1e-6
STOP = 100e-6
STEP = 10e-9

# The bias supply passes 1 % of its level this long after the ramp starts
POWER_UP = RAMP_START + 0.01 * RAMP_TIME


def rising(time, final, tau, start=RAMP_START):
    """A line that rises from zero to its final level with one time constant from the start of the ramp."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.maximum(time - start, 0) / tau)))


def write_run(folder, vbn, vcas, supply=None, names=("time", "v(vdd_bias)", "vbn", "vcas")):
    """Write a start-up run as wrdata does, one column per vector under a header of names."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    if supply is None:
        supply = VDD * np.clip((time - RAMP_START) / RAMP_TIME, 0, 1)
    columns = [time, supply, vbn(time), vcas(time)]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")


def settle_time(final, tau, window=1e-3):
    """Time from power-up until an exponential from zero stays within the window of its final level."""
    return RAMP_START + tau * math.log(final / window) - POWER_UP


def test_exponential_lines_give_the_known_time(tmp_path):
    print("timing vbn with tau 5 us and vcas with tau 2 us")
    write_run(tmp_path, lambda t: rising(t, 0.6, 5e-6), lambda t: rising(t, 0.75, 2e-6))
    values = post.startup(tmp_path, VDD)
    assert values["vbn_us"] == pytest.approx(settle_time(0.6, 5e-6) * 1e6, rel=2e-3)
    assert values["vcas_us"] == pytest.approx(settle_time(0.75, 2e-6) * 1e6, rel=2e-3)
    assert values["bias_us"] == pytest.approx(31.97, abs=0.05)
    assert values["vbn_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["vcas_v"] == pytest.approx(0.75, abs=1e-6)


@pytest.mark.parametrize("vbn_tau, vcas_tau", [(5e-6, 2e-6), (2e-6, 5e-6), (3e-6, 4e-6), (4e-6, 3e-6)])
def test_the_slower_line_sets_the_time(tmp_path, vbn_tau, vcas_tau):
    print(f"timing vbn with tau {vbn_tau * 1e6:g} us against vcas with tau {vcas_tau * 1e6:g} us")
    write_run(tmp_path, lambda t: rising(t, 0.6, vbn_tau), lambda t: rising(t, 0.6, vcas_tau))
    values = post.startup(tmp_path, VDD)
    slower = max(vbn_tau, vcas_tau)
    assert values["bias_us"] == pytest.approx(settle_time(0.6, slower) * 1e6, rel=2e-3)
    assert values["bias_us"] == pytest.approx(max(values["vbn_us"], values["vcas_us"]), rel=1e-12)


def test_a_line_that_falls_to_its_level_is_timed_from_above(tmp_path):
    print("timing a vcas that overshoots by 100 mV and falls back with tau 3 us")
    overshoot = lambda t: np.where(t < RAMP_START, 0.0, 0.7 + 0.1 * np.exp(-np.maximum(t - RAMP_START, 0) / 3e-6))
    write_run(tmp_path, lambda t: rising(t, 0.6, 1e-6), overshoot)
    values = post.startup(tmp_path, VDD)
    assert values["vcas_us"] == pytest.approx((RAMP_START + 3e-6 * math.log(100) - POWER_UP) * 1e6, rel=2e-3)


def test_power_up_is_taken_from_a_later_ramp(tmp_path):
    print("moving the supply ramp 10 us later with the lines")
    late = RAMP_START + 10e-6
    supply = lambda t: VDD * np.clip((t - late) / RAMP_TIME, 0, 1)
    time = np.arange(0, STOP + STEP / 2, STEP)
    write_run(tmp_path, lambda t: rising(t, 0.6, 5e-6, late), lambda t: rising(t, 0.6, 2e-6, late), supply(time))
    assert post.startup(tmp_path, VDD)["bias_us"] == pytest.approx(31.97, abs=0.05)


def test_a_line_still_moving_at_the_end_fails(tmp_path):
    print("refusing a vbn with tau 20 us, which still moves over the last 20 us")
    write_run(tmp_path, lambda t: rising(t, 0.6, 20e-6), lambda t: rising(t, 0.6, 2e-6))
    with pytest.raises(MeasureFailed, match="vbn moves"):
        post.startup(tmp_path, VDD)


def test_a_line_that_never_moves_fails(tmp_path):
    print("refusing a vcas that stays at zero")
    write_run(tmp_path, lambda t: rising(t, 0.6, 2e-6), lambda t: 0 * t)
    with pytest.raises(MeasureFailed, match="vcas never leaves"):
        post.startup(tmp_path, VDD)


def test_a_supply_already_on_fails(tmp_path):
    print("refusing a run whose bias supply starts at its full level")
    time = np.arange(0, STOP + STEP / 2, STEP)
    write_run(tmp_path, lambda t: rising(t, 0.6, 2e-6), lambda t: rising(t, 0.6, 2e-6), VDD + 0 * time)
    with pytest.raises(WaveError, match="already on"):
        post.startup(tmp_path, VDD)


def test_a_supply_at_another_level_fails(tmp_path):
    print("refusing a run whose bias supply ends at 1.71 V on a 1.8 V corner")
    time = np.arange(0, STOP + STEP / 2, STEP)
    supply = 1.71 * np.clip((time - RAMP_START) / RAMP_TIME, 0, 1)
    write_run(tmp_path, lambda t: rising(t, 0.6, 2e-6), lambda t: rising(t, 0.6, 2e-6), supply)
    with pytest.raises(WaveError, match="ends at"):
        post.startup(tmp_path, VDD)


def test_a_run_without_vcas_fails(tmp_path):
    print("refusing a run that names no vcas")
    write_run(tmp_path, lambda t: rising(t, 0.6, 2e-6), lambda t: rising(t, 0.6, 2e-6),
              names=("time", "v(vdd_bias)", "vbn", "vbp"))
    with pytest.raises(WaveError, match="no vector vcas"):
        post.startup(tmp_path, VDD)


@pytest.mark.parametrize("name", [None, "empty.txt", "garbled.txt", "startup_garbled.txt"])
def test_missing_or_garbled_runs_fail(tmp_path, capsys, name):
    print(f"measuring the start-up of {name or 'a folder without waves'}")
    if name:
        shutil.copy(CASES / name, tmp_path / "waves.txt")
    with pytest.raises(WaveError):
        post.startup(tmp_path, VDD)
    assert post.main(["startup", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_a_recorded_run_gives_its_time(capsys):
    print("measuring a start-up run of the column at tt, kept every 500 ns")
    code = post.main(["startup", str(CASES / "startup_tt"), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    print(out)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert code == 0
    assert float(figures["bias_us"]) == pytest.approx(float(figures["vcas_us"]))
    assert float(figures["bias_us"]) == pytest.approx(28.92, abs=0.02)
    assert float(figures["vbn_us"]) == pytest.approx(21.94, abs=0.02)
