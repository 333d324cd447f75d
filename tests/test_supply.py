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
RESET_IDLE = 0.5e-6
RESET_PULSE = 40e-6


def supply_run(modes, idle=None, vbp_step=None, extra=None, row_steps=None):
    """Columns of an ideal scan of one row a mode letter ("F" fast, "L" low power).

    The array draws BASE in its mode, and READ_CURRENT more while colsel_n is low, so the current varies
    inside each row. vbp steps down by vbp_step[fast] at each read start and comes back by half before A2.
    The bus loads draw LOADS during each read and idle[fast] between reads. extra maps a row's index to more
    current that it draws on every supply, and row_steps maps a row's index to its own vbp step."""
    idle = idle or {True: 2e-9, False: 3e-9}
    vbp_step = vbp_step or {True: 4e-3, False: 1e-3}
    extra, row_steps = extra or {}, row_steps or {}
    rows = [letter == "F" for letter in modes]
    lengths = [(FAST_CLOCKS if fast else LOW_POWER_CLOCKS) * CLOCK for fast in rows]
    start = 4 * CLOCK
    end = start + sum(lengths) + 4 * CLOCK
    time = np.arange(0, end + STEP / 2, STEP)
    names = [f"sel{k}" for k in range(16)] + [f"rst{k}" for k in range(16)]
    names += ["fast_row", "a1_strobe", "a2_strobe", "colsel_n", "i_analog", "i_bias", "i_reset", "i_logic", "vbp", "i_load"]
    columns = {name: np.zeros_like(time) for name in names}
    columns["colsel_n"][:] = VDD
    columns["vbp"][:] = 0.54
    columns["i_bias"][:] = BIAS
    columns["i_logic"][:] = LOGIC
    columns["i_reset"][:] = RESET_IDLE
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
        columns["i_analog"][span(begin, begin + length)] = BASE[fast] + extra.get(index, 0.0)
        for supply in ("i_bias", "i_reset", "i_logic"):
            columns[supply][span(begin, begin + length)] += extra.get(index, 0.0)

        # Charge the reset lines once a row, during the reset pulse
        columns["i_reset"][span(reset, reset + 4 * CLOCK)] += RESET_PULSE
        columns["i_load"][span(begin, begin + length)] = idle[fast]
        inside = span(read, read + 9 * CLOCK)
        columns["colsel_n"][inside] = 0.0
        columns["i_analog"][inside] += READ_CURRENT

        # Switch the loads 10 ns after colsel_n, as its line does
        columns["i_load"][span(read + LINE_DELAY, read + 9 * CLOCK + LINE_DELAY)] = LOADS
        columns["a1_strobe"][span(read + 3 * CLOCK, read + 4 * CLOCK)] = VDD
        columns["a2_strobe"][span(read + 7 * CLOCK, read + 8 * CLOCK)] = VDD
        step = row_steps.get(index, vbp_step[fast])
        columns["vbp"][span(read, read + 6 * CLOCK)] -= step
        columns["vbp"][span(read + 6 * CLOCK, read + 9 * CLOCK)] -= step / 2

        # Take the next row's mode at the last clock of this row
        following = rows[index + 1] if index + 1 < len(rows) else fast
        columns["fast_row"][time >= begin + length - CLOCK] = VDD if following else 0.0
        begin += length

    # Integrate the currents as the deck does
    for current, charge in (("i_analog", "q_analog"), ("i_bias", "q_bias"), ("i_reset", "q_reset"), ("i_logic", "q_logic"),
                            ("i_load", "q_load")):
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


def expected_reset(fast):
    clocks = FAST_CLOCKS if fast else LOW_POWER_CLOCKS
    return (RESET_IDLE + RESET_PULSE * 4 / clocks) / post.SHARE * 1e6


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
    assert values["reset_fast_ua"] == pytest.approx(expected_reset(True), rel=2e-3)
    assert values["reset_lp_ua"] == pytest.approx(expected_reset(False), rel=2e-3)


def test_current_leaves_out_the_first_row_of_each_mode(tmp_path):
    print("measuring a scan whose first fast and first low-power rows draw 1 uA more on every supply")
    write(supply_run("FFFFFLLLL", extra={0: 1e-6, 5: 1e-6}), tmp_path / "waves.txt")
    values = post.current(tmp_path, VDD)
    for fast, name in ((True, "fast"), (False, "lp")):
        assert values[f"{name}_ua"] == pytest.approx(expected(fast), rel=2e-3)
        assert values[f"reset_{name}_ua"] == pytest.approx(expected_reset(fast), rel=2e-3)
        assert values[f"{name}_bias_ua"] == pytest.approx(BIAS * 1e6, rel=2e-3)


def test_current_counts_a_louder_row_inside_the_window(tmp_path):
    print("measuring a scan whose second fast row draws 4 uA more on the analog supply")
    write(supply_run("FFFFFLLLL", extra={1: 4e-6}), tmp_path / "waves.txt")
    values = post.current(tmp_path, VDD)
    assert values["fast_array_ua"] == pytest.approx((BASE[True] + READ_CURRENT * 9 / FAST_CLOCKS + 1e-6) * 1e6, rel=2e-3)
    assert values["lp_ua"] == pytest.approx(expected(False), rel=2e-3)


@pytest.mark.parametrize("supply", ["analog", "bias", "reset", "logic"])
@pytest.mark.parametrize("sign", [0.0, -1.0])
def test_current_refuses_a_supply_that_is_not_positive(tmp_path, supply, sign):
    print(f"giving the {supply} supply a current {'of zero' if sign == 0 else 'of the wrong sign'}")
    time, columns = supply_run("FFFFFLLLL")
    columns[f"q_{supply}"] = sign * columns[f"q_{supply}"]
    write((time, columns), tmp_path / "waves.txt")
    with pytest.raises(WaveError, match=f"the {supply} supply draws .* not a positive current"):
        post.current(tmp_path, VDD)
    assert post.main(["current", str(tmp_path), "--vdd", str(VDD)]) == 1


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


def test_bias_step_is_read_at_the_rows_own_strobes(tmp_path):
    print("measuring the vbp step where the row after each window steps vbp much further")
    write(supply_run("FFFFFLLLL", row_steps={5: 12e-3, 8: 10e-3}), tmp_path / "waves.txt")
    values = post.current(tmp_path, VDD)
    assert values["vbp_step_fast_mv"] == pytest.approx(4.0, rel=1e-3)
    assert values["vbp_step_lp_mv"] == pytest.approx(1.0, rel=1e-3)
    assert values["vbp_settled_fast_mv"] == pytest.approx(2.0, rel=1e-3)
    assert values["vbp_settled_lp_mv"] == pytest.approx(0.5, rel=1e-3)
    assert values["vbp_step_mv"] == pytest.approx(4.0, rel=1e-3)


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
    "m.xcolumn.xarray.xfollower_s_m1.msky130_fd_pr__pfet_01v8_lvt": 8e-6,
    "m.xcolumn.xbias.xloaddiode.msky130_fd_pr__pfet_01v8": 6e-6,
    "m.xcolumn.xsink.xslow.msky130_fd_pr__nfet_01v8": 7e-6,
}

# Sample stage: shared bias, reference, row driver and column driver against the sink and the pixel
SAMPLE_DEVICES = {
    "m.xcolumn.xbias.xcopy.msky130_fd_pr__nfet_01v8": 48e-6,
    "m.xcolumn.xbias.xinput.msky130_fd_pr__nfet_01v8": 36e-6,
    "rreference": 12e-6,
    "m.xrow_driver0.xdrive_sel.x4.msky130_fd_pr__pfet_01v8_hvt": 8e-6,
    "m.xcolumn.xdrive_shs.x2.msky130_fd_pr__pfet_01v8_hvt": 4e-6,
    "m.xcolumn.xsink.xfast.msky130_fd_pr__nfet_01v8": 66e-6,
    "m.xcolumn.xpixel0.xfollower.msky130_fd_pr__nfet_01v8_lvt": 46e-6,
    "d.xphotodiode0.dsky130_fd_pr__diode_pw2nd_05v5": 3e-6,
}
SAMPLE_SHARED = math.sqrt(48e-6**2 + 36e-6**2 + 12e-6**2 + 8e-6**2 + 4e-6**2)

# Crowbar stage: the crowbar switch and a little of the array load
CROWBAR_DEVICES = {
    "m.xcolumn.xcore.xcrowbar.xm1.msky130_fd_pr__nfet_01v8_lvt": 56e-6,
    "m.xcolumn.xarray.xcrowbar_m1.msky130_fd_pr__nfet_01v8_lvt": 2e-6,
}
FOLLOWER_SHARED = math.sqrt(8e-6**2 + 6e-6**2)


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

# The column around the core, with the shared blocks that the row noise counts
COLUMN = """.subckt column vdd vdd_bias vdd_logic vss ibn shs
Xbias ibn vbn vcas vbp vdd_bias vss column_bias
Xarray vbn vcas vbp shs vss
+ array_load
Xdrive_shs shs_in vss vss vdd_logic vdd_logic shs sky130_fd_sc_hd__buf_8
Xsink col vbn vcas fast vss column_sink
Xpixel0 vdd pd0 rst0 rd0 sel0 col vss pixel
Xcore col shs shr cb colsel_n bus_s bus_r vss readout_core
Xload_s bus_s vbp colsel_n vdd vss bus_load
Xload_r bus_r vbp colsel_n vdd vss bus_load
.ends column
"""

# The bench around the column, with a row driver and the bias reference
BENCH = """* noise bench
.include cells.spice
Xcolumn vdd vdd_bias vdd_logic vss ibn shs column
Xrow_driver0 rst0 rd0 sel0 rst_line0 rd_line0 sel_line0 vdd_reset vdd_logic vss row_driver
Rreference vdd_bias ibn 1g
.control
* a control line that places nothing
noise v(bus_r, bus_s) vnoise_input dec 20 100k 100g 1
.endc
"""

# The same devices as DEVICES, under the flat core's names
FLAT_DEVICES = {name.replace("xfollower_s.xm1", "x7").replace("xfollower_s.xm2", "x3")
                .replace("xfollower_r.xm1", "x14").replace("xfollower_r.xm2", "x4"): value
                for name, value in DEVICES.items()} | {"m.xcolumn.xcore.x5.msky130_fd_pr__nfet_01v8_lvt": 9e-6}


def stage_list(devices, total=None):
    """A device list as ngspice prints it: the stage total, then each device's total and its parts."""
    total = math.sqrt(sum(value ** 2 for value in devices.values())) if total is None else total
    lines = [f"inoise_total = {total * 1e4:.10e}", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        joint = "." if name.startswith("m.") else "_"
        lines += [f"onoise_total.{name} = {value:.10e}" if joint == "." else f"onoise_total_{name} = {value:.10e}",
                  f"onoise_total.{name}{joint}id = {0.8 * value:.10e}" if joint == "." else f"onoise_total_{name}{joint}id = {0.8 * value:.10e}",
                  f"onoise_total.{name}{joint}1overf = {0.6 * value:.10e}" if joint == "." else f"onoise_total_{name}{joint}1overf = {0.6 * value:.10e}"]
    return "\n".join(lines) + "\n"


def noise_run(folder, devices=None, sample=None, crowbar=None, core=HIERARCHICAL_CORE, bench=BENCH):
    """Write the three device lists, the deck and the cell netlist of an ideal noise run."""
    devices = DEVICES if devices is None else devices
    for stage, listed in (("sample", SAMPLE_DEVICES), ("crowbar", CROWBAR_DEVICES), ("follower", devices)):
        total = {"sample": sample, "crowbar": crowbar}.get(stage)
        (folder / post.STAGE_FILES[stage]).write_text(stage_list(listed, total))
    (folder / "cells.spice").write_text(core + COLUMN)
    (folder / "run.sp").write_text(bench)


def root_sum(devices):
    return math.sqrt(sum(value ** 2 for value in devices.values()))


def test_noise_sums_each_stage(tmp_path):
    print("summing the noise of known stages, each stage counted as often as it is sampled")
    noise_run(tmp_path)
    values = post.noise(tmp_path, VDD)
    sample, crowbar, follower = root_sum(SAMPLE_DEVICES), root_sum(CROWBAR_DEVICES), root_sum(DEVICES)
    assert values["sample_uv"] == pytest.approx(sample * 1e6)
    assert values["crowbar_uv"] == pytest.approx(crowbar * 1e6)
    assert values["follower_uv"] == pytest.approx(follower * 1e6)
    assert values["readout_uv"] == pytest.approx(math.sqrt(2 * sample**2 + crowbar**2 + 2 * follower**2) * 1e6)
    assert values["load_s_uv"] == pytest.approx(30.0)
    assert values["load_share_pct"] == pytest.approx(100 * 2 * 30e-6**2 / follower**2)
    assert values["follower_devices"] == 6
    assert values["sample_stage_devices"] == len(SAMPLE_DEVICES)


def test_row_noise_counts_the_shared_lines_as_sampled(tmp_path):
    print("summing the shared lines' part: twice the sample stage, once the crowbar, twice the follower stage")
    noise_run(tmp_path)
    values = post.noise(tmp_path, VDD)
    assert values["sample_shared_uv"] == pytest.approx(SAMPLE_SHARED * 1e6)
    assert values["crowbar_shared_uv"] == pytest.approx(2.0)
    assert values["follower_shared_uv"] == pytest.approx(FOLLOWER_SHARED * 1e6)
    expected = math.sqrt(2 * SAMPLE_SHARED**2 + 2e-6**2 + 2 * FOLLOWER_SHARED**2)
    assert values["row_uv"] == pytest.approx(expected * 1e6)
    assert (tmp_path / "noise_devices.txt").is_file()


def test_row_noise_leaves_out_a_column_device(tmp_path):
    print("making the sink louder, which is the column's own and not the row's")
    louder = dict(SAMPLE_DEVICES)
    louder["m.xcolumn.xsink.xfast.msky130_fd_pr__nfet_01v8"] = 300e-6
    noise_run(tmp_path)
    (tmp_path / post.STAGE_FILES["sample"]).write_text(stage_list(louder))
    values = post.noise(tmp_path, VDD)
    assert values["sample_shared_uv"] == pytest.approx(SAMPLE_SHARED * 1e6)
    assert values["sample_uv"] == pytest.approx(root_sum(louder) * 1e6)


@pytest.mark.parametrize("block", ["column_bias", "array_load", "row_driver", "sky130_fd_sc_hd__buf_8"])
def test_noise_refuses_a_netlist_without_a_shared_block(tmp_path, block):
    print(f"renaming {block} in the netlist")
    noise_run(tmp_path)
    for name in ("cells.spice", "run.sp"):
        path = tmp_path / name
        path.write_text(path.read_text().replace(block, "renamed_block"))
    with pytest.raises(WaveError, match="shared lines are not known"):
        post.noise(tmp_path, VDD)


def test_noise_refuses_a_part_without_its_device(tmp_path):
    print("cutting the total line of a follower from its list and keeping its parts")
    noise_run(tmp_path)
    path = tmp_path / post.STAGE_FILES["follower"]
    cut = "onoise_total.m.xcolumn.xcore.xfollower_r.xm1.msky130_fd_pr__pfet_01v8_lvt = "
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith(cut)))
    with pytest.raises(WaveError, match="no total line of its device m.xcolumn.xcore.xfollower_r.xm1"):
        post.noise(tmp_path, VDD)
    assert post.main(["noise", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_noise_refuses_parts_that_miss_their_device(tmp_path):
    print("doubling one part of a bias device")
    noise_run(tmp_path)
    path = tmp_path / post.STAGE_FILES["sample"]
    name = "onoise_total.m.xcolumn.xbias.xcopy.msky130_fd_pr__nfet_01v8.id = "
    path.write_text(path.read_text().replace(f"{name}{0.8 * 48e-6:.10e}", f"{name}{1.6 * 48e-6:.10e}"))
    with pytest.raises(WaveError, match="the parts of m.xcolumn.xbias.xcopy"):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("stage", ["sample", "crowbar"])
def test_noise_refuses_devices_that_miss_the_stage_total(tmp_path, stage):
    print(f"printing a {stage} stage total 10 % above its devices")
    devices = SAMPLE_DEVICES if stage == "sample" else CROWBAR_DEVICES
    noise_run(tmp_path, **{stage: 1.1 * root_sum(devices)})
    with pytest.raises(WaveError, match=f"the devices in the {stage} stage's list"):
        post.noise(tmp_path, VDD)


def test_noise_refuses_a_negative_device(tmp_path):
    noise_run(tmp_path)
    path = tmp_path / post.STAGE_FILES["crowbar"]
    path.write_text(path.read_text().replace(f"= {2e-6:.10e}", f"= {-2e-6:.10e}", 1))
    with pytest.raises(WaveError, match="negative noise"):
        post.noise(tmp_path, VDD)


def test_noise_finds_the_devices_of_a_flat_core_by_their_nets(tmp_path):
    print("summing the noise of an extracted core, whose devices are numbered")
    noise_run(tmp_path, FLAT_DEVICES, core=FLAT_CORE)
    values = post.noise(tmp_path, VDD)
    assert values["follower_uv"] == pytest.approx(root_sum(FLAT_DEVICES) * 1e6)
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
    with pytest.raises(WaveError, match=f"the {stage} stage"):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("name", ["sample_stage_noise.txt", "crowbar_stage_noise.txt", "follower_stage_noise.txt",
                                  "cells.spice", "run.sp"])
def test_noise_refuses_a_missing_file(tmp_path, name):
    noise_run(tmp_path)
    (tmp_path / name).unlink()
    assert post.main(["noise", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_noise_refuses_a_list_without_its_stage_total(tmp_path):
    noise_run(tmp_path)
    path = tmp_path / post.STAGE_FILES["follower"]
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("onoise_total = ")))
    with pytest.raises(WaveError, match="stage total onoise_total 0 times"):
        post.noise(tmp_path, VDD)
