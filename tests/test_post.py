"""Bench figures from ideal column runs with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from dulco import post
from dulco.measure import MeasureFailed
from dulco.reads import find_reads
from dulco.waves import Waves
from synthetic import VDD, Row, run, write

CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15
BENCHES = ["column", "column_fast", "linearity", "settling", "offset"]


def frame(fast=True, charges=None, gain=0.01 / FEMTO, **fields):
    charges = charges if charges is not None else [0.0] * 16
    return [Row(k, fast=fast, charge=q, a1=0.05 + gain * q, a2=0.002, **fields) for k, q in enumerate(charges)]


def ramp(step=0.2 * FEMTO):
    return [k * step for k in range(16)]


def measure(folder, bench, rows, **options):
    write(run(rows, **options), folder / "waves.txt")
    return getattr(post, bench)(folder, VDD)


def printed(folder, bench, capsys):
    """Exit code and printed figures of the bench's post on the folder."""
    code = post.main([bench, str(folder), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    print(out)
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


# Reads

def test_reads_sample_at_the_falling_strobe_edge():
    print("reading two frames of an ideal run")
    reads = find_reads(run(frame() + frame(charges=ramp())), VDD)
    assert len(reads) == 32
    assert not any(read.valid for read in reads[:16])
    second = reads[16:]
    assert [read.row for read in second] == list(range(16))
    assert second[5].charge == pytest.approx(1.0 * FEMTO, rel=1e-9)
    assert second[5].a1 == pytest.approx(0.05 + 0.01, abs=1e-9)
    assert second[5].a2 == pytest.approx(0.002, abs=1e-9)
    assert second[5].output == pytest.approx(0.058, abs=1e-9)
    assert second[1].sel_rise - second[0].sel_rise == pytest.approx(1.95e-6, abs=1e-12)


@pytest.mark.parametrize("a1_tail, a2_tail", [(0.0, 0.0), (0.003, -0.002), (-0.004, 0.001)])
def test_reads_take_a_moving_bus_at_the_edge(a1_tail, a2_tail):
    print(f"reading a bus that reaches its level at the edge and is still {a1_tail * 1e3:g} mV and {a2_tail * 1e3:g} mV off there")
    rows = [Row(0), Row(0, a1=0.1, a2=0.004, a1_tail=a1_tail, a2_tail=a2_tail)]
    read = find_reads(run(rows), VDD)[1]
    assert read.a1 == pytest.approx(0.1 + a1_tail, abs=1e-9)
    assert read.a2 == pytest.approx(0.004 + a2_tail, abs=1e-9)


def test_reads_take_the_hold_after_its_edge_and_the_diffusion_at_it():
    print("reading hold nodes that still settle at their sampling edges")
    rows = [Row(0), Row(0, charge=1.3 * FEMTO, error_s=0.7e-3, error_r=-0.4e-3)]
    read = find_reads(run(rows, dark=100.0), VDD)[1]
    assert read.pd_s == pytest.approx(1.2 - 0.1 - 100.0 * (read.shs[1] - read.reset_before), abs=1e-9)
    assert read.pd_r == pytest.approx(1.2 - 100.0 * (read.shr[1] - read.own_reset[1]), abs=1e-9)
    assert read.hold_s == pytest.approx(0.8 * (read.pd_s - 1.2) + 0.6 + 0.7e-3, abs=1e-9)
    assert read.hold_r == pytest.approx(0.8 * (read.pd_r - 1.2) + 0.7 - 0.4e-3, abs=1e-9)


def test_reads_refuse_two_rows_at_once():
    print("raising two sel lines at once")
    waves = run(frame())
    waves.columns["sel3"] = waves.columns["sel2"].copy()
    with pytest.raises(MeasureFailed, match="two sel lines"):
        find_reads(waves, VDD)


def test_read_without_its_a2_strobe_fails_the_run():
    print("deleting the a2_strobe of row 7")
    rows = frame() + frame(charges=ramp())
    rows[16 + 7].drop_a2 = True
    with pytest.raises(MeasureFailed, match="row 7 .* 0 a2_strobe falls"):
        find_reads(run(rows), VDD)


@pytest.mark.parametrize("phase", ["shs", "shr"])
def test_read_with_a_strobe_inside_a_sample_phase_fails_the_run(phase):
    print(f"moving the a1_strobe of row 4 into its {phase} phase")
    waves = run(frame() + frame(charges=ramp()))
    read = find_reads(run(frame() + frame(charges=ramp())), VDD)[20]
    middle = np.argmax(waves.time >= (getattr(read, phase)[0] + getattr(read, phase)[1]) / 2)
    strobe = waves.columns["a1_strobe"]
    strobe[(waves.time > read.a1_time - 100e-9) & (waves.time < read.a1_time + 100e-9)] = 0.0
    strobe[middle:middle + 3] = [VDD / 2, VDD, VDD / 2]
    with pytest.raises(MeasureFailed, match="row 4 .* strobes out of order"):
        find_reads(waves, VDD)


def test_read_without_its_own_reset_fails_the_run():
    print("deleting the rst pulse of row 4")
    waves = run(frame() + frame(charges=ramp()))
    rise = find_reads(waves, VDD)[20].sel_rise
    waves.columns["rst4"][waves.time > rise] = 0.0
    with pytest.raises(MeasureFailed, match="row 4 .* rst pulses"):
        find_reads(waves, VDD)


@pytest.mark.parametrize("cut", ["sel", "shr", "read"])
def test_read_cut_by_the_end_of_the_run_is_left_out(cut):
    print(f"ending the run inside the {cut} phase of the last row")
    waves = run(frame() + frame(charges=ramp()))
    last = find_reads(run(frame() + frame(charges=ramp())), VDD)[-1]
    end = {"sel": (last.shs[0] + last.shs[1]) / 2, "shr": (last.shr[0] + last.shr[1]) / 2, "read": (last.a1_time + last.a2_time) / 2}[cut]
    kept = waves.time <= end
    reads = find_reads(Waves(waves.time[kept], {name: values[kept] for name, values in waves.columns.items()}), VDD)
    assert [read.row for read in reads[16:]] == list(range(15))


# Column

# A bend orthogonal to a constant and a ramp over rows 0 to 15, largest at rows 5 and 10, and off at both ends
BEND = {0: 1.0, 5: -3.0, 10: 3.0, 15: -1.0}


def bent(fast, size):
    rows = frame(fast=fast, charges=ramp())
    for k, share in BEND.items():
        rows[k].a1 += size * share
    return rows


def column_rows(fast_ramp=None, low_power_ramp=None, shifts=None, bright=2.0 * FEMTO):
    """The column bench sequence, each row 0 read's A1 moved by the shift given for it."""
    shifts = shifts or {}
    single = []
    for name, fast, lit in post.SINGLE_READS:
        charge = bright if lit else 0.0
        single.append(Row(0, fast=fast, charge=charge, a1=0.05 + 0.01 / FEMTO * charge + shifts.get(name, 0.0), a2=0.002))
    return frame() + (fast_ramp or frame(charges=ramp())) + (low_power_ramp or frame(fast=False, charges=ramp())) + single


# Lag and mode change, larger in one mode and then in the other, with both signs
SHIFTS = [
    ({"low-power dark": 3e-3, "fast dark": -1e-3, "first fast": 4e-3, "first low-power": -2e-3, "low-power second dark": 0.5e-3},
     {"lag_lp_mv": 2.5, "lag_fast_mv": 1.0, "lag_mv": 2.5, "mode_change_to_fast_mv": 4.0, "mode_change_to_lp_mv": 2.5, "mode_change_mv": 4.0}),
    ({"low-power dark": -1e-3, "fast dark": 3e-3, "first fast": -2e-3, "first low-power": 4e-3, "fast second dark": 0.5e-3},
     {"lag_lp_mv": 1.0, "lag_fast_mv": 2.5, "lag_mv": 2.5, "mode_change_to_fast_mv": 2.5, "mode_change_to_lp_mv": 4.0, "mode_change_mv": 4.0}),
]


@pytest.mark.parametrize("shifts, expected", SHIFTS)
def test_column_figures(tmp_path, shifts, expected):
    print("measuring an ideal column run in both modes")
    values = measure(tmp_path, "column", column_rows(shifts=shifts))
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-6), name
    assert values["transfer_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["fast_row_moves_in_row"] == 0
    assert values["gain_fast_uv_per_e"] == pytest.approx(0.01 / FEMTO * 1.602176634e-19 * 1e6)
    table = (tmp_path / "ramp.txt").read_text()
    assert "low-power mode ramp" in table and "fast mode ramp" in table and "first fast" in table


@pytest.mark.parametrize("low_power, fast", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_column_transfer_error_is_the_worse_mode(tmp_path, low_power, fast):
    print(f"bending the low-power ramp by {low_power * 3e3:g} mV and the fast one by {fast * 3e3:g} mV")
    values = measure(tmp_path, "column", column_rows(fast_ramp=bent(True, fast), low_power_ramp=bent(False, low_power)))

    # The worst deviation is three bend units over a fitted span of 30 mV
    assert values["transfer_error_lp_pct"] == pytest.approx(100 * 3 * low_power / 0.03, rel=1e-6)
    assert values["transfer_error_fast_pct"] == pytest.approx(100 * 3 * fast / 0.03, rel=1e-6)
    assert values["transfer_error_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("glitches, moves", [([5 + 16], 2), ([3 + 16, 9 + 32], 4)])
def test_column_counts_fast_row_moves_inside_a_row(tmp_path, glitches, moves):
    print(f"flipping fast_row for a clock inside {len(glitches)} rows")
    rows = column_rows()
    for index in glitches:
        rows[index].glitch = True
    assert measure(tmp_path, "column", rows)["fast_row_moves_in_row"] == moves


def test_column_fails_on_a_missing_a2_strobe(tmp_path, capsys):
    print("deleting the a2_strobe of row 7 of the fast ramp, which is 38 mV off")
    rows = column_rows()
    rows[16 + 7].drop_a2 = True
    rows[16 + 7].a2 -= 0.038
    write(run(rows), tmp_path / "waves.txt")
    code, values = printed(tmp_path, "column", capsys)
    assert code == 0
    assert set(values.values()) == {"failed"}
    assert set(values) == set(post.FIGURES["column"])


@pytest.mark.parametrize("change", ["short", "mode", "dark"])
def test_column_fails_on_another_sequence(tmp_path, change):
    print(f"changing the column sequence: {change}")
    rows = column_rows()
    if change == "short":
        rows = rows[:-1]
    elif change == "mode":
        rows[-4].fast = False
    else:
        rows[-2].charge = 1.0 * FEMTO
    with pytest.raises(MeasureFailed):
        measure(tmp_path, "column", rows)


# Column in fast mode

def test_column_fast_figure(tmp_path):
    print("measuring a bent fast ramp")
    values = measure(tmp_path, "column_fast", frame() + bent(True, 0.1e-3))
    assert values["transfer_error_pct"] == pytest.approx(1.0, rel=1e-6)


# Linearity

def clipping_rows(col=0.61):
    """Rows 0 to 7 reset, read dark, then read with 24 charges that clip, three steps apart on each row."""
    charges = np.linspace(0, 6, 24) * FEMTO
    outputs = np.minimum(charges / FEMTO * 0.06, 0.27)
    # Read every pixel dark once, 4 mV off, so a clearing frame that slipped into the fit would bend it
    clearing = [Row(k, a1=0.004, col=col) for k in range(8)]
    ramp = [Row(k, charge=charges[3 * k + n], a1=outputs[3 * k + n], col=col) for n in range(3) for k in range(8)]
    return frame()[:8] + clearing + ramp


def test_linearity_figures(tmp_path):
    print("measuring a ramp that clips")
    values = measure(tmp_path, "linearity", clipping_rows())
    assert values["range_mv"] == pytest.approx(0.06 * 6 / 23 * 17 * 1e3, rel=1e-6)
    assert values["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["dark_column_v"] == pytest.approx(0.61)


def test_linearity_refuses_a_frame_of_sixteen_rows(tmp_path, capsys):
    print("measuring a run that scans sixteen rows where the bench scans eight")
    rows = frame() + [Row(k, a1=0.004) for k in range(16)] + frame(charges=ramp())
    write(run(rows), tmp_path / "waves.txt")
    code, values = printed(tmp_path, "linearity", capsys)
    assert code == 0 and values["range_mv"] == "failed"


def test_linearity_refuses_a_lit_clearing_frame(tmp_path, capsys):
    print("delivering charge in the frame that must read every pixel dark")
    rows = clipping_rows()
    rows[8 + 3].charge = 0.5 * FEMTO
    write(run(rows), tmp_path / "waves.txt")
    code, values = printed(tmp_path, "linearity", capsys)
    assert code == 0 and values["range_mv"] == "failed"


@pytest.mark.parametrize("dark", ["zero", "absent"])
def test_linearity_fails_without_photocurrent(tmp_path, capsys, dark):
    print(f"measuring linearity with the photocurrents {dark}")
    rows = clipping_rows()
    for row in rows:
        row.charge = 0.0
    waves = run(rows)
    if dark == "absent":
        for k in range(16):
            del waves.columns[f"@ipd{k}[current]"]
    write(waves, tmp_path / "waves.txt")
    assert post.main(["linearity", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "photo" in capsys.readouterr().err


# Settling

FULL = 3.0 * FEMTO

# First a fast frame, then low power and fast: (fast, charge, held open). Rows 0 and 5 follow a mode change.
SETTLING_PLAN = [(False, 0.0, False), (False, FULL, False), (False, FULL, True), (False, 0.0, True), (False, 0.0, False),
                 (True, FULL, False), (True, FULL, True), (True, 0.0, True), (True, 0.0, False), (True, FULL, False)]


def settling_rows(errors=None):
    """errors: {row: (signal error, reset error)} in volts at the normal sampling instant."""
    errors = errors or {}
    rows = frame()
    for k, (fast, charge, paused) in enumerate(SETTLING_PLAN):
        error_s, error_r = errors.get(k, (0.0, 0.0))
        rows.append(Row(k, fast=fast, charge=charge, paused=paused, error_s=error_s, error_r=error_r))
    return rows


@pytest.mark.parametrize("side", ["signal", "reset"])
@pytest.mark.parametrize("error, met", [(0.9e-3, True), (1.1e-3, False)])
def test_settling_limit_on_either_sample(tmp_path, side, error, met):
    print(f"measuring settling with a {error * 1e3:g} mV error on the {side} sample of a steady row in each mode")
    pair = (error, 0.0) if side == "signal" else (0.0, -error)
    values = measure(tmp_path, "settling", settling_rows({4: pair, 8: pair}), dark=200.0)
    for mode in ("lp", "fast"):
        assert values[f"sample_error_{mode}_mv"] == pytest.approx(error * 1e3, abs=1e-6)
        assert values[f"row_cycle_{mode}_us"] == (pytest.approx({"lp": 10.7, "fast": 1.95}[mode], abs=1e-9) if met else "failed")
    assert values["sel_period_lp_us"] == pytest.approx(10.7, abs=1e-9)
    assert values["sel_period_fast_us"] == pytest.approx(1.95, abs=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ({0: (0.3e-3, 0.0), 1: (0.0, 0.8e-3), 4: (0.5e-3, 0.0), 5: (0.0, -0.6e-3), 8: (0.2e-3, 0.0), 9: (0.4e-3, 0.0)},
     {"lp": 0.8, "fast": 0.6, "mode_change": 0.6}),
    ({0: (0.0, 0.8e-3), 1: (0.3e-3, 0.0), 4: (0.0, -0.2e-3), 5: (0.4e-3, 0.0), 8: (-0.6e-3, 0.0), 9: (0.0, 0.5e-3)},
     {"lp": 0.8, "fast": 0.6, "mode_change": 0.8}),
    ({0: (0.1e-3, 0.0), 1: (0.2e-3, 0.0), 4: (0.0, 1.3e-3), 5: (0.9e-3, 0.0), 8: (0.0, 0.3e-3), 9: (0.0, 0.0)},
     {"lp": 1.3, "fast": 0.9, "mode_change": 0.9}),
])
def test_settling_takes_the_worst_row_of_each_mode(tmp_path, errors, expected):
    print(f"measuring settling with errors on several rows, worst {expected}")
    values = measure(tmp_path, "settling", settling_rows(errors), dark=200.0)
    for name, value in expected.items():
        assert values[f"sample_error_{name}_mv"] == pytest.approx(value, abs=1e-6)
    assert values["row_cycle_lp_us"] == ("failed" if expected["lp"] > 1 else pytest.approx(10.7, abs=1e-9))
    assert values["row_cycle_fast_us"] == pytest.approx(1.95, abs=1e-9)


@pytest.mark.parametrize("longer", [1, 4])
def test_row_cycle_is_the_longest_row_of_its_mode(tmp_path, longer):
    print(f"letting normal low-power row {longer} and fast row 8 wait longer after their reads")
    rows = settling_rows()
    rows[16 + longer].idle = 3
    rows[16 + 8].idle = 1
    values = measure(tmp_path, "settling", rows, dark=200.0)
    assert values["sel_period_lp_us"] == pytest.approx(10.7 + 0.15, abs=1e-9)
    assert values["row_cycle_lp_us"] == pytest.approx(10.7 + 0.15, abs=1e-9)
    assert values["sel_period_fast_us"] == pytest.approx(1.95 + 0.05, abs=1e-9)
    assert values["row_cycle_fast_us"] == pytest.approx(1.95 + 0.05, abs=1e-9)


@pytest.mark.parametrize("dark", [0.0, 1000.0])
def test_settling_refers_each_sample_to_its_floating_diffusion(tmp_path, dark):
    print(f"measuring settling with {dark * 1e-3:g} mV/us of dark current on every floating diffusion")
    values = measure(tmp_path, "settling", settling_rows({4: (0.5e-3, 0.0), 8: (0.0, 0.7e-3)}), dark=dark)
    assert values["sample_error_lp_mv"] == pytest.approx(0.5, abs=1e-6)
    assert values["sample_error_fast_mv"] == pytest.approx(0.7, abs=1e-6)
    for mode in ("lp", "fast"):
        assert values[f"fd_gain_{mode}"] == pytest.approx(0.8, rel=1e-9)
        assert values[f"held_open_move_{mode}_mv"] == pytest.approx(0.0, abs=1e-6)
    if not dark:
        assert values["full_step_lp_mv"] == pytest.approx(0.8 * 3.0 / 13 * 1e3, rel=1e-6)


@pytest.mark.parametrize("move, settled", [(0.15e-3, True), (0.25e-3, False)])
def test_settling_needs_a_settled_held_open_value(tmp_path, move, settled):
    print(f"letting the held-open hold nodes move {move * 1e3:g} mV over the second half of their phase")
    rows = settling_rows()
    for row in rows:
        if row.paused:
            half = 11 * (1 if row.fast else 8) * 10 * 50e-9 / 2
            row.open_drift = move / half
    values = measure(tmp_path, "settling", rows, dark=300.0)
    for mode in ("lp", "fast"):
        assert values[f"held_open_move_{mode}_mv"] == pytest.approx(move * 1e3, rel=0.02)
        assert (values[f"row_cycle_{mode}_us"] == "failed") != settled
        assert (values[f"sample_error_{mode}_mv"] == "failed") != settled


def test_settling_fails_on_a_half_held_open_row(tmp_path):
    print("cutting the held-open reset sample of a last row short")
    rows = settling_rows() + [Row(10, fast=True, paused=True)]
    waves = run(rows)
    cut = np.argmax(waves.time > find_reads(run(rows), VDD)[-1].shr[0] + 1e-6)
    waves.columns["shr"][cut + 1:] = 0.0
    waves.columns["shr"][cut] = VDD / 2
    write(waves, tmp_path / "waves.txt")
    with pytest.raises(MeasureFailed, match="neither normal nor held open"):
        post.settling(tmp_path, VDD)


@pytest.mark.parametrize("change, message", [("no held-open dark read", "needs a full and a dark held-open read"),
                                             ("no normal row after a mode change", "no normal frame read right after a mode change"),
                                             ("no twin", "no held-open read in low-power mode carries")])
def test_settling_fails_on_another_sequence(tmp_path, change, message):
    print(f"changing the settling sequence: {change}")
    rows = settling_rows()
    if change == "no held-open dark read":
        rows[16 + 3].paused = False
    elif change == "no normal row after a mode change":
        plan = [(FULL, True), (FULL, True), (0.0, True), (FULL, False), (0.0, False)]
        rows = frame() + [Row(k + 5 * fast, fast=bool(fast), charge=charge, paused=paused)
                          for fast in (0, 1) for k, (charge, paused) in enumerate(plan)]
    else:
        rows[16 + 4].charge = 1.0 * FEMTO
    with pytest.raises(MeasureFailed, match=message):
        measure(tmp_path, "settling", rows)


@pytest.mark.parametrize("vector", ["pd3", "hold_r", "@ipd1[current]"])
def test_settling_refuses_a_run_without_its_vectors(tmp_path, vector):
    print(f"removing {vector} from a settling run")
    waves = run(settling_rows())
    del waves.columns[vector]
    write(waves, tmp_path / "waves.txt")
    assert post.main(["settling", str(tmp_path), "--vdd", str(VDD)]) == 1


# Offset

def offset_rows():
    return [Row(0, a1=0.2, a2=0.15), Row(0, a1=0.0142, a2=0.0071), Row(0, a1=0.0081, a2=0.0071),
            Row(0, fast=False, a1=0.0123, a2=0.0075),
            Row(0, fast=False, a1=0.0094, a2=0.0072)]


def test_offset_takes_the_steady_reads_of_both_modes(tmp_path):
    print("measuring the offset of row 0 read three times in fast mode and twice in low-power mode")
    values = measure(tmp_path, "offset", offset_rows())
    expected = {"residual_mv": 1.0, "raw_a1_mv": 8.1, "a2_mv": 7.1, "residual_lp_mv": 2.2, "raw_a1_lp_mv": 9.4,
                "a2_lp_mv": 7.2, "residual_first_lp_mv": 4.8}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("index, field, value, message", [
    (4, "bus", 1.7, "bus load"), (4, "hold_s", 0.1, "hold_s is"), (3, "hold_r", 1.6, "hold_r is"),
    (4, "bus", 0.7, "bus_s lies"), (2, "hold_r", 0.1, "hold_r is"), (1, "hold_s", 0.1, "hold_s is")])
def test_offset_fails_on_a_dead_column(tmp_path, index, field, value, message):
    print(f"setting {field} to {value} V in read {index}")
    rows = offset_rows()
    setattr(rows[index], field, value)
    with pytest.raises(MeasureFailed, match=message):
        measure(tmp_path, "offset", rows)


@pytest.mark.parametrize("change", ["no low-power read", "fast only", "missing a2_strobe"])
def test_offset_fails_without_both_steady_reads(tmp_path, capsys, change):
    print(f"changing the offset sequence: {change}")
    rows = offset_rows()
    if change == "no low-power read":
        rows = rows[:4]
    elif change == "fast only":
        rows = [Row(0)] * 5
    else:
        rows[2].drop_a2 = True
    write(run(rows), tmp_path / "waves.txt")
    code, values = printed(tmp_path, "offset", capsys)
    assert code == 0 and values["residual_mv"] == "failed" and values["residual_lp_mv"] == "failed"


def test_offset_refuses_a_run_without_hold_nodes(tmp_path):
    print("removing hold_s from an offset run")
    waves = run(offset_rows())
    del waves.columns["hold_s"]
    write(waves, tmp_path / "waves.txt")
    assert post.main(["offset", str(tmp_path), "--vdd", str(VDD)]) == 1


# Broken inputs of every bench

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_or_garbled_waves_fail(tmp_path, bench):
    print(f"giving {bench} no waveform file, then a garbled one")
    assert post.main([bench, str(tmp_path), "--vdd", str(VDD)]) == 1
    shutil.copy(CASES / "garbled.txt", tmp_path / "waves.txt")
    assert post.main([bench, str(tmp_path), "--vdd", str(VDD)]) == 1


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("vector", ["a2_strobe", "fast_row", "rst5", "bus_s"])
def test_runs_without_a_sequencer_vector_fail(tmp_path, bench, vector):
    print(f"removing {vector} from a run given to {bench}")
    waves = run(offset_rows())
    del waves.columns[vector]
    write(waves, tmp_path / "waves.txt")
    assert post.main([bench, str(tmp_path), "--vdd", str(VDD)]) == 1
