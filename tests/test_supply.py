"""Current and noise figures from ideal runs with known answers."""

import math

import numpy as np
import pytest

from dulco import post
from dulco.measure import MeasureFailed
from dulco.waves import WaveError

VDD = 1.8
CLOCK = 50e-9
STEP = 5e-9
FAST_CLOCKS, LOW_POWER_CLOCKS, READ_CLOCKS = 39, 214, 10
BIAS = 16e-6
LOGIC = 64e-6
BASE = {True: 2.4e-6, False: 0.4e-6}
READ_CURRENT = 10e-6
LOADS = 10e-6
LINE_DELAY = 10e-9


def supply_run(modes, idle=None, vbp_step=None):
    """Columns of an ideal scan of one row a mode letter ("F" fast, "L" low power).

    The array draws BASE in its mode, and READ_CURRENT more while colsel_n is low, so the current varies
    inside each row. vbp steps down by vbp_step[fast] at each read start and comes back by half before A2.
    The bus loads draw LOADS during each read and idle[fast] between reads."""
    idle = idle or {True: 2e-9, False: 3e-9}
    vbp_step = vbp_step or {True: 4e-3, False: 1e-3}
    rows = [letter == "F" for letter in modes]
    lengths = [(FAST_CLOCKS if fast else LOW_POWER_CLOCKS) * CLOCK for fast in rows]
    start = 4 * CLOCK
    end = start + sum(lengths) + 4 * CLOCK
    time = np.arange(0, end + STEP / 2, STEP)
    names = [f"sel{k}" for k in range(16)] + [f"rst{k}" for k in range(16)]
    names += ["fast_row", "a1_strobe", "a2_strobe", "colsel_n", "i_analog", "i_bias", "i_logic", "vbp", "i_load"]
    columns = {name: np.zeros_like(time) for name in names}
    columns["colsel_n"][:] = VDD
    columns["vbp"][:] = 0.54
    columns["i_bias"][:] = BIAS
    columns["i_logic"][:] = LOGIC
    columns["fast_row"][:] = VDD if rows[0] else 0.0

    def span(first, last):
        return (time >= first - 1e-12) & (time < last - 1e-12)

    begin = start
    for index, (fast, length) in enumerate(zip(rows, lengths)):
        read = begin + length - READ_CLOCKS * CLOCK
        stretch = 1 if fast else 8
        reset = begin + 12 * stretch * CLOCK
        columns[f"sel{index % 16}"][span(begin, read)] = VDD
        columns[f"rst{index % 16}"][span(reset, reset + 4 * CLOCK)] = VDD
        columns["i_analog"][span(begin, begin + length)] = BASE[fast]
        columns["i_load"][span(begin, begin + length)] = idle[fast]
        inside = span(read, read + 9 * CLOCK)
        columns["colsel_n"][inside] = 0.0
        columns["i_analog"][inside] += READ_CURRENT

        # Switch the loads 10 ns after colsel_n, as its line does
        columns["i_load"][span(read + LINE_DELAY, read + 9 * CLOCK + LINE_DELAY)] = LOADS
        columns["a1_strobe"][span(read + 3 * CLOCK, read + 4 * CLOCK)] = VDD
        columns["a2_strobe"][span(read + 7 * CLOCK, read + 8 * CLOCK)] = VDD
        columns["vbp"][span(read, read + 6 * CLOCK)] -= vbp_step[fast]
        columns["vbp"][span(read + 6 * CLOCK, read + 9 * CLOCK)] -= vbp_step[fast] / 2

        # Take the next row's mode at the last clock of this row
        following = rows[index + 1] if index + 1 < len(rows) else fast
        columns["fast_row"][time >= begin + length - CLOCK] = VDD if following else 0.0
        begin += length

    # Integrate the currents as the deck does
    for current, charge in (("i_analog", "q_analog"), ("i_bias", "q_bias"), ("i_logic", "q_logic"), ("i_load", "q_load")):
        steps = np.diff(time) * (columns[current][1:] + columns[current][:-1]) / 2
        columns[charge] = np.concatenate(([0.0], np.cumsum(steps)))
    return time, columns


def write(run, path):
    time, columns = run
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def expected(fast):
    clocks = FAST_CLOCKS if fast else LOW_POWER_CLOCKS
    return (BASE[fast] + READ_CURRENT * 9 / clocks + BIAS) / post.SHARE * 1e6


def test_current_averages_whole_rows(tmp_path):
    print("measuring an ideal scan of five fast and three low-power rows")
    write(supply_run("FFFFFLLLL"), tmp_path / "waves.txt")
    values = post.current(tmp_path, VDD)
    assert values["fast_ua"] == pytest.approx(expected(True), rel=2e-3)
    assert values["lp_ua"] == pytest.approx(expected(False), rel=2e-3)
    assert values["fast_rows"] == 4 and values["lp_rows"] == 2
    assert values["fast_bias_ua"] == pytest.approx(BIAS * 1e6)
    assert values["lp_logic_ua"] == pytest.approx(LOGIC / post.SHARE * 1e6, rel=2e-3)
    share = LOGIC / post.SHARE * 1e6 / (LOGIC / post.SHARE * 1e6 + expected(False))
    assert values["lp_logic_share_pct"] == pytest.approx(100 * share, rel=2e-3)
    assert values["lp_ua"] == pytest.approx(expected(False), rel=2e-3)


def test_current_fails_on_a_run_cut_short(tmp_path, capsys):
    print("measuring a run that stops inside the third low-power row")
    write(supply_run("FFFFFLLL"), tmp_path / "waves.txt")
    with pytest.raises(MeasureFailed, match="1 whole low-power rows"):
        post.current(tmp_path, VDD)
    assert post.main(["current", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert "lp_ua = failed" in capsys.readouterr().out


def test_current_fails_on_too_few_fast_rows(tmp_path):
    write(supply_run("FFFLLLL"), tmp_path / "waves.txt")
    with pytest.raises(MeasureFailed, match="2 whole fast rows"):
        post.current(tmp_path, VDD)


def test_idle_load_takes_the_worse_mode_in_both_orders(tmp_path):
    print("measuring the load current between reads, worse in each mode in turn")
    for fast_idle, low_power_idle in ((5e-9, 40e-9), (40e-9, 5e-9)):
        write(supply_run("FFFFFLLLL", idle={True: fast_idle, False: low_power_idle}), tmp_path / "waves.txt")
        values = post.current(tmp_path, VDD)
        assert values["idle_load_fast_ua"] == pytest.approx(fast_idle * 1e6, rel=1e-3)
        assert values["idle_load_lp_ua"] == pytest.approx(low_power_idle * 1e6, rel=1e-3)
        assert values["idle_load_ua"] == pytest.approx(40e-3, rel=1e-3)


def test_bias_step_takes_the_worse_mode_in_both_orders(tmp_path):
    print("measuring the vbp step at the read start, worse in each mode in turn")
    for fast_step, low_power_step in ((2e-3, 6e-3), (6e-3, 2e-3)):
        write(supply_run("FFFFFLLLL", vbp_step={True: fast_step, False: low_power_step}), tmp_path / "waves.txt")
        values = post.current(tmp_path, VDD)
        assert values["vbp_step_mv"] == pytest.approx(6.0, rel=1e-3)
        assert values["vbp_settled_mv"] == pytest.approx(3.0, rel=1e-3)
        assert values["vbp_peak_mv"] == pytest.approx(6.0, rel=1e-3)


def test_current_refuses_a_missing_logic_charge(tmp_path):
    print("leaving the logic supply's charge out of an ideal scan")
    time, columns = supply_run("FFFFFLLLL")
    del columns["q_logic"]
    write((time, columns), tmp_path / "waves.txt")
    with pytest.raises(WaveError, match="no vector q_logic"):
        post.current(tmp_path, VDD)


def test_current_refuses_a_missing_vector(tmp_path):
    time, columns = supply_run("FFFFFLLLL")
    del columns["q_load"]
    write((time, columns), tmp_path / "waves.txt")
    with pytest.raises(WaveError, match="no vector q_load"):
        post.current(tmp_path, VDD)


def test_current_refuses_a_missing_file(tmp_path):
    assert post.main(["current", str(tmp_path), "--vdd", str(VDD)]) == 1


DEVICES = {
    "m.xcolumn.xcore.xfollower_s.xm1.msky130_fd_pr__pfet_01v8_lvt": 60e-6,
    "m.xcolumn.xcore.xfollower_s.xm2.msky130_fd_pr__pfet_01v8_lvt": 20e-6,
    "m.xcolumn.xcore.xfollower_r.xm1.msky130_fd_pr__pfet_01v8_lvt": 60e-6,
    "m.xcolumn.xcore.xfollower_r.xm2.msky130_fd_pr__pfet_01v8_lvt": 20e-6,
    "m.xcolumn.xload_s.xu1.msky130_fd_pr__pfet_01v8": 30e-6,
    "m.xcolumn.xload_r.xu1.msky130_fd_pr__pfet_01v8": 30e-6,
    "m.xcolumn.xarray.xfollower_s_m1.msky130_fd_pr__pfet_01v8_lvt": 500e-6,
    "m.xcolumn.xsink.xslow.msky130_fd_pr__nfet_01v8": 70e-6,
}


# Hierarchical core, as the schematic gives it
HIERARCHICAL_CORE = """.subckt readout_core col shs shr cb colsel_n bus_s bus_r vss
Xsample_s col shs hold_s vss sample_hold
Xfollower_s hold_s colsel_n bus_s source_s vss output_follower
Xfollower_r hold_r colsel_n bus_r source_r vss output_follower
.ends readout_core
"""

# Flat core with numbered devices, as the extraction gives it
FLAT_CORE = """.subckt readout_core col shs shr cb colsel_n bus_s bus_r vss
X3 source_s colsel_n bus_s bus_s sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.35
X4 bus_r colsel_n source_r bus_r sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.35
X5 source_r colsel_n source_s vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X7 vss hold_s source_s source_s
+ sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X14 source_r hold_r vss source_r sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
Cw1 hold_s vss 1e-15
.ends readout_core
"""

# The same devices as DEVICES, under the flat core's names
FLAT_DEVICES = {name.replace("xfollower_s.xm1", "x7").replace("xfollower_s.xm2", "x3")
                .replace("xfollower_r.xm1", "x14").replace("xfollower_r.xm2", "x4"): value
                for name, value in DEVICES.items()} | {"m.xcolumn.xcore.x5.msky130_fd_pr__nfet_01v8_lvt": 90e-6}


def noise_run(folder, devices=None, sample=40e-6, crowbar=58e-6, core=HIERARCHICAL_CORE):
    devices = DEVICES if devices is None else devices
    (folder / "run.log").write_text(f"noise_sample_v = {sample:.6e}\nnoise_crowbar_v = {crowbar:.6e}\n")
    (folder / "cells.spice").write_text(core)
    lines = [f"onoise_total_{name} = {value:.6e}" for name, value in devices.items()]
    lines += [f"onoise_total_{name}_id = {value / 2:.6e}" for name, value in devices.items()]
    (folder / "follower_noise.txt").write_text("\n".join(lines) + "\n")


def test_noise_sums_each_stage(tmp_path):
    print("summing the noise of known stages")
    noise_run(tmp_path)
    values = post.noise(tmp_path, VDD)
    follower = math.sqrt(2 * 60e-6**2 + 2 * 20e-6**2 + 2 * 30e-6**2)
    assert values["follower_uv"] == pytest.approx(follower * 1e6)
    assert values["readout_uv"] == pytest.approx(math.sqrt(2 * 40e-6**2 + 58e-6**2 + 2 * follower**2) * 1e6)
    assert values["load_s_uv"] == pytest.approx(30.0)
    assert values["load_share_pct"] == pytest.approx(100 * 2 * 30e-6**2 / follower**2)
    assert values["follower_devices"] == 6


def test_noise_finds_the_devices_of_a_flat_core_by_their_nets(tmp_path):
    print("summing the noise of an extracted core, whose devices are numbered")
    noise_run(tmp_path, FLAT_DEVICES, core=FLAT_CORE)
    values = post.noise(tmp_path, VDD)
    follower = math.sqrt(2 * 60e-6**2 + 2 * 20e-6**2 + 2 * 30e-6**2)
    assert values["follower_uv"] == pytest.approx(follower * 1e6)
    assert values["follower_s_uv"] == pytest.approx(math.sqrt(60e-6**2 + 20e-6**2) * 1e6)
    assert values["follower_devices"] == 6


def test_noise_keeps_the_sides_of_a_flat_core_apart(tmp_path):
    print("making the signal follower of an extracted core louder than the reset one")
    devices = dict(FLAT_DEVICES)
    devices["m.xcolumn.xcore.x7.msky130_fd_pr__pfet_01v8_lvt"] = 120e-6
    noise_run(tmp_path, devices, core=FLAT_CORE)
    values = post.noise(tmp_path, VDD)
    assert values["follower_s_uv"] == pytest.approx(math.sqrt(120e-6**2 + 20e-6**2) * 1e6)
    assert values["follower_r_uv"] == pytest.approx(math.sqrt(60e-6**2 + 20e-6**2) * 1e6)


def test_noise_refuses_a_core_device_on_both_sides(tmp_path):
    print("wiring a flat core's follower to both hold nodes")
    noise_run(tmp_path, FLAT_DEVICES, core=FLAT_CORE.replace("X14 source_r hold_r", "X14 source_r hold_s"))
    with pytest.raises(WaveError, match="x14 touches the nets of 2 sides"):
        post.noise(tmp_path, VDD)


def test_noise_refuses_a_missing_core(tmp_path):
    noise_run(tmp_path, core="* no core here\n")
    with pytest.raises(WaveError, match="no readout_core"):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("block", ["follower_s", "follower_r", "load_s", "load_r"])
def test_noise_refuses_a_missing_block(tmp_path, block):
    print(f"leaving out every device of {block}")
    noise_run(tmp_path, {name: value for name, value in DEVICES.items() if f".x{block}." not in name})
    with pytest.raises(WaveError, match=f"no device of {block}"):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("block", ["follower_s", "follower_r", "load_s", "load_r"])
def test_noise_refuses_a_block_of_zero(tmp_path, block):
    noise_run(tmp_path, {name: 0.0 if f".x{block}." in name else value for name, value in DEVICES.items()})
    with pytest.raises(WaveError, match=f"devices of {block} give 0"):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("stage", ["sample", "crowbar"])
@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_noise_refuses_a_stage_that_is_not_positive(tmp_path, stage, value):
    noise_run(tmp_path, **{stage: value})
    with pytest.raises(WaveError, match=f"the {stage} stage total"):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("name", ["follower_noise.txt", "cells.spice"])
def test_noise_refuses_a_missing_file(tmp_path, name):
    noise_run(tmp_path)
    (tmp_path / name).unlink()
    assert post.main(["noise", str(tmp_path), "--vdd", str(VDD)]) == 1
