"""Figures of each bench, from the waveforms that its deck wrote."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureFailed
from .reads import EDGE, ROWS, STROBED, add_codes, find_reads, frames, whole_frame
from .waves import WaveError, Waves, finite

ELECTRON = 1.602176634e-19
SHARE = 128
FIGURES = {
    "column": ["transfer_error_pct", "transfer_error_lp_pct", "transfer_error_fast_pct", "lag_mv", "lag_lp_mv", "lag_fast_mv",
               "mode_change_mv", "mode_change_to_fast_mv", "mode_change_to_lp_mv", "fast_row_moves_in_row"],
    "column_fast": ["transfer_error_pct"],
    "linearity": ["range_mv", "error_pct", "dark_column_v"],
    "settling": ["row_cycle_lp_us", "row_cycle_fast_us", "sample_error_lp_mv", "sample_error_fast_mv", "sample_error_mode_change_mv"],
    "offset": ["residual_mv", "raw_a1_mv", "residual_lp_mv", "raw_a1_lp_mv"],
    "core": ["residual_mv", "raw_a1_mv", "a2_mv"],
    "current": ["lp_ua", "fast_ua", "reset_lp_ua", "reset_fast_ua", "vbp_step_mv", "idle_load_ua"],
    "noise": ["readout_uv", "row_uv"],
    "supply": ["analog_v_per_v", "bias_v_per_v", "reset_v_per_v", "logic_v_per_v"],
    "startup": ["bias_us", "vbn_us", "vcas_us", "vbn_v", "vcas_v"],
}


def _ramp_table(title, reads):
    lines = [title, f"{'row':>4} {'charge_fC':>10} {'A1_mV':>10} {'A2_mV':>10} {'A1-A2_mV':>10}"]
    for read in reads:
        lines.append(f"{read.row:>4} {read.charge * 1e15:>10.4f} {read.a1 * 1e3:>10.3f} {read.a2 * 1e3:>10.3f} {read.output * 1e3:>10.3f}")
    return lines


def _mode(group, fast, what):
    if any(read.fast != fast for read in group):
        raise MeasureFailed(f"the {what} reads are not wholly in {'fast' if fast else 'low-power'} mode")


def _lit(reads, what):
    """Fail a run whose reads carry no photo-charge."""
    if any(read.charge is None for read in reads):
        raise WaveError(f"{what}: the run has no photocurrent vectors @ipdK[current] for the rows it reads")
    if not any(read.charge > 0 for read in reads):
        raise WaveError(f"{what}: every read has zero photo-charge, so the run carries no light")


def _fit(group):
    return measure.transfer_fit([read.charge for read in group], [read.output for read in group])


def _after_change(reads):
    """Identities of the reads whose mode differs from the read before them."""
    return {id(read) for before, read in zip(reads, reads[1:]) if read.fast != before.fast}


def _moves_in_row(waves, vdd, reads):
    """Changes of fast_row between each row's sel rise and its A2 strobe."""
    changes = waves.crossings("fast_row", vdd / 2, "rise") + waves.crossings("fast_row", vdd / 2, "fall")
    return sum(1 for read in reads for time in changes if read.sel_rise <= time <= read.a2_time)


# Row 0 reads after the two ramps of the column bench: name, mode and whether it is lit
SINGLE_READS = (("low-power bright", False, True), ("low-power dark", False, False), ("low-power second dark", False, False),
                ("first fast", True, False), ("fast bright", True, True), ("fast dark", True, False),
                ("fast second dark", True, False), ("first low-power", False, False))


def column(folder, vdd):
    """Transfer error of both ramps, lag and mode change of row 0, and moves of fast_row inside a row."""
    waves = Waves.read(folder / "waves.txt")
    reads = find_reads(waves, vdd)
    valid = [read for read in reads if read.valid]
    _lit(valid, "column")

    # Split the valid reads into the two ramps and the row 0 reads
    if len(valid) != 2 * ROWS + len(SINGLE_READS):
        raise MeasureFailed(f"expected {2 * ROWS + len(SINGLE_READS)} valid reads (two ramps and {len(SINGLE_READS)} reads of row 0), found {len(valid)}")
    fast_ramp = whole_frame(valid[:ROWS], "fast ramp")
    low_power_ramp = whole_frame(valid[ROWS:2 * ROWS], "low-power ramp")
    _mode(fast_ramp, True, "fast ramp")
    _mode(low_power_ramp, False, "low-power ramp")
    single = dict(zip((name for name, _, _ in SINGLE_READS), valid[2 * ROWS:]))

    # Check each row 0 read against the bench sequence
    bright = min(single[name].charge for name, _, lit in SINGLE_READS if lit)
    if not bright > 0:
        raise MeasureFailed("a bright read of row 0 carries no charge")
    for name, fast, lit in SINGLE_READS:
        read = single[name]
        if read.row != 0 or read.fast != fast:
            raise MeasureFailed(f"the {name} read is the {read.mode} {read.where()}, not a {'fast' if fast else 'low-power'} read of row 0")
        if not lit and not abs(read.charge) <= 0.01 * bright:
            raise MeasureFailed(f"the {name} {read.where()} carries {read.charge * 1e15:.4f} fC, not a dark read")
    changed = _after_change(reads)
    for name in ("first fast", "first low-power"):
        if id(single[name]) not in changed:
            raise MeasureFailed(f"the {name} {single[name].where()} does not follow a mode change")

    # Fit both ramps and print them
    fits = {"lp": _fit(low_power_ramp), "fast": _fit(fast_ramp)}
    table = _ramp_table("low-power mode ramp", low_power_ramp) + [""] + _ramp_table("fast mode ramp", fast_ramp)
    table += ["", "row 0 reads", f"{'read':<22} {'charge_fC':>10} {'A1-A2_mV':>10}"]
    table += [f"{name:<22} {read.charge * 1e15:>10.4f} {read.output * 1e3:>10.3f}" for name, read in single.items()]
    (folder / "ramp.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    # Compare the dark reads after a bright one, and the first read after each mode change with a steady dark read
    parts = {
        "lag_lp": abs(single["low-power dark"].output - single["low-power second dark"].output),
        "lag_fast": abs(single["fast dark"].output - single["fast second dark"].output),
        "mode_change_to_fast": abs(single["first fast"].output - single["fast second dark"].output),
        "mode_change_to_lp": abs(single["first low-power"].output - single["low-power second dark"].output),
    }
    values = {"transfer_error_pct": max(fit.error_pct for fit in fits.values())}
    values |= {f"transfer_error_{mode}_pct": fit.error_pct for mode, fit in fits.items()}
    values["lag_mv"] = max(parts["lag_lp"], parts["lag_fast"]) * 1e3
    values |= {f"{name}_mv": parts[name] * 1e3 for name in ("lag_lp", "lag_fast")}
    values["mode_change_mv"] = max(parts["mode_change_to_fast"], parts["mode_change_to_lp"]) * 1e3
    values |= {f"{name}_mv": parts[name] * 1e3 for name in ("mode_change_to_fast", "mode_change_to_lp")}
    values["fast_row_moves_in_row"] = _moves_in_row(waves, vdd, reads)
    values |= {f"gain_{mode}_uv_per_e": fit.gain * ELECTRON * 1e6 for mode, fit in fits.items()}
    return values


def column_fast(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    ramp, = frames(find_reads(waves, vdd), 1)
    _mode(ramp, True, "ramp")
    _lit(ramp, "column_fast")
    fit = _fit(ramp)
    print("\n".join(_ramp_table("fast mode ramp", ramp)))
    return {"transfer_error_pct": fit.error_pct, "gain_fast_uv_per_e": fit.gain * ELECTRON * 1e6}


# The linearity bench scans rows 0 to 7 and reads them in a clearing frame and three ramp frames
LINEARITY_ROWS = 8
LINEARITY_FRAMES = 4


def linearity(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    # Drop the dark frame that clears the history of the run's start
    clearing, *ramp = frames(find_reads(waves, vdd), LINEARITY_FRAMES, LINEARITY_ROWS)
    if any(abs(read.charge or 0.0) > 1e-18 for read in clearing):
        raise MeasureFailed("the first frame of the linearity run holds photo-charge; it must read every pixel dark")
    reads = [read for group in ramp for read in group]
    _mode(reads, True, "linearity")
    _lit(reads, "linearity")
    if reads[0].col is None:
        raise WaveError("linearity: the run has no vector col")
    reads.sort(key=lambda read: read.charge)
    print("\n".join(_ramp_table("fast mode ramp past saturation", reads)))
    charges, outputs = [read.charge for read in reads], [read.output for read in reads]
    return {"range_mv": measure.linear_range(charges, outputs) * 1e3, "error_pct": measure.linearity_error(charges, outputs),
            "dark_column_v": reads[0].col}


# Sample phases up to 1.5 times the mode's shortest are normal, from 3 times on they are held open
NORMAL_STRETCH = 1.5
OPEN_STRETCH = 3.0
SAMPLE_LIMIT = 1e-3

# A held-open value counts as settled when it moves less than a fifth of the sample limit over the second half of its
# phase. The margin covers the few percent by which the pixel follower's local gain differs from the measured gain
# while dark current moves the floating diffusion.
OPEN_MOVE_LIMIT = 0.2e-3

# The full and dark held-open reads must step the floating diffusion by at least this much to give its gain
GAIN_STEP = 0.05


def _phases(reads, fast):
    """(normal, held open) reads of one mode, by the lengths of their sample phases."""
    mode = "fast" if fast else "low-power"
    ours = [read for read in reads if read.fast == fast]
    if not ours:
        raise MeasureFailed(f"no read in {mode} mode")
    shortest = min(min(read.shs[1] - read.shs[0], read.shr[1] - read.shr[0]) for read in ours)
    normal, held = [], []
    for read in ours:
        lengths = (read.shs[1] - read.shs[0], read.shr[1] - read.shr[0])
        if max(lengths) < NORMAL_STRETCH * shortest:
            normal.append(read)
        elif min(lengths) > OPEN_STRETCH * shortest:
            held.append(read)
        else:
            raise MeasureFailed(f"the {read.where()} samples for {lengths[0] * 1e6:.3f} us and {lengths[1] * 1e6:.3f} us, "
                                f"neither normal nor held open against {shortest * 1e6:.3f} us")
    return normal, held


def _referred(read, gain):
    """Held samples less the floating diffusion's share at their sampling instants."""
    return [read.hold_s - gain * read.pd_s, read.hold_r - gain * read.pd_r]


def _open_move(waves, read, gain):
    """Largest swing of the referred hold nodes over the second half of each held-open sample phase."""
    moves = []
    for name, phase in (("hold_s", read.shs), ("hold_r", read.shr)):
        referred = waves[name] - gain * waves[f"pd{read.row}"]
        moves.append(measure.swing(waves.time, referred, (phase[0] + phase[1]) / 2, phase[1] - EDGE))
    return max(moves)


def _settling_mode(waves, reads, fast, changed):
    """Floating-diffusion gain, full-scale hold step, held-open swing and (read, error, twin) of every normal row of one mode.

    Each normal row is compared with the held-open read of the same charge, both referred to their floating
    diffusions at the sampling instants. Dark current then cancels without being carried past either phase."""
    mode = "fast" if fast else "low-power"
    normal, held = _phases(reads, fast)
    normal = [read for read in normal if read.valid]
    held = [read for read in held if read.valid and id(read) not in changed]
    if not normal:
        raise MeasureFailed(f"no normal frame read in {mode} mode")

    # Take the gain from the full and the dark held-open reads
    if len(held) < 2:
        raise MeasureFailed(f"the run needs a full and a dark held-open read in steady {mode} mode, it has {len(held)}")
    full, dark = max(held, key=lambda read: read.charge), min(held, key=lambda read: read.charge)
    if not dark.pd_s - full.pd_s >= GAIN_STEP:
        raise MeasureFailed(f"the held-open reads in {mode} mode step the floating diffusion by {(dark.pd_s - full.pd_s) * 1e3:.1f} mV, "
                            f"less than {GAIN_STEP * 1e3:g} mV")
    gain = (dark.hold_s - full.hold_s) / (dark.pd_s - full.pd_s)
    if not gain > 0:
        raise MeasureFailed(f"the floating-diffusion-to-hold gain in {mode} mode is {gain:.4g}, not positive")
    move = max(_open_move(waves, read, gain) for read in held)

    # Pair each normal row with the held-open read of its charge
    rows = []
    for read in normal:
        twin = min(held, key=lambda other: abs(other.charge - read.charge))
        if abs(twin.charge - read.charge) > 0.01 * max(abs(read.charge), abs(twin.charge)) + 1e-18:
            raise MeasureFailed(f"no held-open read in {mode} mode carries the {read.charge * 1e15:.4f} fC of the {read.where()}")
        rows.append((read, measure.sample_error(_referred(read, gain), _referred(twin, gain)), twin))
    return gain, dark.hold_s - full.hold_s, move, rows


def _cycle(reads, normal):
    """The longest sel-to-sel period from a normal row of one mode to the row after it."""
    ours = {id(read) for read in normal}
    steps = [after.sel_rise - read.sel_rise for read, after in zip(reads, reads[1:]) if id(read) in ours]
    if not steps:
        raise MeasureFailed("no normal row is followed by another row")
    return max(steps)


def settling(folder, vdd):
    """Row cycle of each mode, given only where every normal row's held samples lie within 1 mV of their settled values."""
    waves = Waves.read(folder / "waves.txt")
    reads = find_reads(waves, vdd)
    valid = [read for read in reads if read.valid]
    if any(read.hold_s is None or read.hold_r is None for read in valid):
        raise WaveError("settling: the run has no vectors hold_s and hold_r")
    if any(read.pd_s is None for read in valid):
        raise WaveError("settling: the run lacks the floating-diffusion vector of a row it reads (pd0 to pd15)")
    _lit(valid, "settling")
    changed = _after_change(reads)

    # Measure each mode
    values, table, after_change = {}, [], []
    for fast, name in ((False, "lp"), (True, "fast")):
        gain, step, move, rows = _settling_mode(waves, reads, fast, changed)
        cycle = _cycle(reads, _phases(reads, fast)[0])
        error = max(error for _, error, _ in rows)
        settled = move < OPEN_MOVE_LIMIT
        values[f"sel_period_{name}_us"] = cycle * 1e6
        values[f"fd_gain_{name}"] = gain
        values[f"full_step_{name}_mv"] = step * 1e3
        values[f"held_open_move_{name}_mv"] = move * 1e3
        values[f"normal_rows_{name}"] = len(rows)
        values[f"fd_shift_{name}_mv"] = max(max(abs(read.pd_s - twin.pd_s), abs(read.pd_r - twin.pd_r)) for read, _, twin in rows) * 1e3
        for read, row_error, twin in rows:
            first = id(read) in changed
            signal, reset = (abs(ours - theirs) for ours, theirs in zip(_referred(read, gain), _referred(twin, gain)))
            table.append(f"{read.row:>4} {read.mode:>10} {read.charge * 1e15:>10.4f} {signal * 1e3:>10.4f} {reset * 1e3:>10.4f} "
                         f"{'yes' if first else 'no':>13}")
            if first:
                after_change.append((row_error, settled))

        # Give the row cycle only over settled references and samples
        if not settled:
            print(f"the held-open {name} reads move {move * 1e3:.4f} mV over the second half of a phase, "
                  f"not less than {OPEN_MOVE_LIMIT * 1e3:g} mV, so they are no settled reference")
            values[f"sample_error_{name}_mv"] = values[f"row_cycle_{name}_us"] = "failed"
            continue
        values[f"sample_error_{name}_mv"] = error * 1e3
        values[f"row_cycle_{name}_us"] = cycle * 1e6 if error <= SAMPLE_LIMIT else "failed"
        if error > SAMPLE_LIMIT:
            print(f"the {name} row cycle is not given because a held sample lies {error * 1e3:.4f} mV from its settled value")

    # Print every normal row and the first row after a mode change
    print(f"{'row':>4} {'mode':>10} {'charge_fC':>10} {'signal_mV':>10} {'reset_mV':>10} {'after_change':>13}")
    print("\n".join(table))
    if not after_change:
        raise MeasureFailed("the run holds no normal frame read right after a mode change")
    worst = max(error for error, _ in after_change)
    values["sample_error_mode_change_mv"] = worst * 1e3 if all(settled for _, settled in after_change) else "failed"
    return values


# Working windows of a live column at each strobe: follower Vsg, hold range and the bus load's headroom
FOLLOWER_VSG = (0.15, 1.2)
HOLD_FLOOR = 0.2
HOLD_ROOM = 0.3
LOAD_ROOM = 0.15


def _in_windows(bus, hold, names, where, vdd):
    """Fail a bus line and the level on its follower's gate that leave a live column's windows."""
    bus_name, hold_name = names
    if not HOLD_FLOOR <= hold <= vdd - HOLD_ROOM:
        raise MeasureFailed(f"{hold_name} is {hold:.3f} V {where}, outside {HOLD_FLOOR:g} V to {vdd - HOLD_ROOM:.2f} V")
    if not FOLLOWER_VSG[0] <= bus - hold <= FOLLOWER_VSG[1]:
        raise MeasureFailed(f"{bus_name} lies {bus - hold:.3f} V above {hold_name} {where}, "
                            f"outside a follower's {FOLLOWER_VSG[0]:g} V to {FOLLOWER_VSG[1]:g} V")
    if bus > vdd - LOAD_ROOM:
        raise MeasureFailed(f"{bus_name} is {bus:.3f} V {where}, above the bus load's limit of {vdd - LOAD_ROOM:.2f} V")


def _working(read, vdd):
    """Fail a read whose bus lines or hold nodes leave a live column's windows at either strobe."""
    for name in STROBED:
        if name not in read.strobed:
            raise WaveError(f"offset: the run has no vector {name}")
    for strobe, index in (("A1", 0), ("A2", 1)):
        for side in ("s", "r"):
            bus, hold = read.strobed[f"bus_{side}"][index], read.strobed[f"hold_{side}"][index]
            _in_windows(bus, hold, (f"bus_{side}", f"hold_{side}"), f"at the {strobe} strobe of the {read.mode} {read.where()}", vdd)


def offset(folder, vdd):
    """Residual offset of a zero-signal row read after its own reset, in steady fast and steady low-power mode."""
    waves = Waves.read(folder / "waves.txt")
    reads = find_reads(waves, vdd)
    valid = [read for read in reads if read.valid]

    # Check the sequence: first fast, steady fast, first low power, steady low power, all of row 0.
    # The first valid read still carries the history of the unreset pixel that the run starts from.
    if [read.fast for read in valid] != [True, True, False, False] or any(read.row != 0 for read in valid):
        found = ", ".join(f"{read.mode} row {read.row}" for read in valid) or "none"
        raise MeasureFailed(f"the valid reads are {found}, not fast, fast, low power and low power of row 0")
    first_fast, steady_fast, first_low_power, steady_low_power = valid
    changed = _after_change(reads)
    if any(id(read) in changed for read in (first_fast, steady_fast, steady_low_power)) or id(first_low_power) not in changed:
        raise MeasureFailed("the mode changes elsewhere than before the first low-power read")
    print(f"first fast read after the start, not counted: A1 - A2 {first_fast.output * 1e3:.4f} mV")

    # Check that the column works in every read
    for read in valid:
        print(f"{read.mode} {read.where()}: A1 {read.a1 * 1e3:.4f} mV, A2 {read.a2 * 1e3:.4f} mV, "
              + ", ".join(f"{name} {level[0]:.3f} V" for name, level in read.strobed.items()))
        _working(read, vdd)
    return {"residual_mv": steady_fast.output * 1e3, "raw_a1_mv": steady_fast.a1 * 1e3, "a2_mv": steady_fast.a2 * 1e3,
            "residual_lp_mv": steady_low_power.output * 1e3, "raw_a1_lp_mv": steady_low_power.a1 * 1e3,
            "a2_lp_mv": steady_low_power.a2 * 1e3, "residual_first_lp_mv": first_low_power.output * 1e3}


# The core bench reads four rows, and its last two reads must agree within 20 uV
CORE_READS = 4
CORE_STEADY = 0.02e-3


def _one_pulse(pulses, start, end, name, where):
    """The one pulse of a line that rises inside [start, end), or a failure naming the line."""
    inside = [pulse for pulse in pulses if start <= pulse[0] < end]
    if len(inside) != 1:
        raise MeasureFailed(f"{where} holds {len(inside)} {name} pulses, not one")
    return inside[0]


def _core_reads(waves, vdd):
    """(A1, A2, column level at the shr instant, A1 instant, A2 instant) of every read of the core bench, in time order.

    After the previous read's A2 instant, each read must hold one shs pulse and then one shr pulse inside one sel
    pulse, then a colsel_n fall, the A1 strobe fall, one cb pulse and the A2 strobe fall, with colsel_n low
    through both strobes. A read that breaks this order fails the run, since a crowbar before A1 or a
    sample inside the read would hide the offset."""
    level = vdd / 2
    firsts, seconds = waves.crossings("a1_strobe", level, "fall"), waves.crossings("a2_strobe", level, "fall")
    if len(firsts) != CORE_READS or len(seconds) != CORE_READS:
        raise MeasureFailed(f"the run holds {len(firsts)} A1 and {len(seconds)} A2 strobe falls, not {CORE_READS} of each")
    pulses = {name: waves.pulses(name, level) for name in ("sel", "shs", "shr", "cb")}
    falls, rises = waves.crossings("colsel_n", level, "fall"), waves.crossings("colsel_n", level, "rise")

    reads, start = [], waves.time[0]
    for number, (a1_time, a2_time) in enumerate(zip(firsts, seconds), start=1):
        where = f"read {number} of the core at {a1_time * 1e6:.4f} us"
        if not start < a1_time < a2_time:
            raise MeasureFailed(f"{where} has its strobes out of order")

        # Check the samples inside the select, before the read
        sel = _one_pulse(pulses["sel"], start, a1_time, "sel", where)
        shs = _one_pulse(pulses["shs"], start, a1_time, "shs", where)
        shr = _one_pulse(pulses["shr"], start, a1_time, "shr", where)
        if not (sel[0] - EDGE <= shs[0] and shs[1] < shr[0] and shr[1] <= sel[1] + EDGE):
            raise MeasureFailed(f"{where} samples outside its select, or takes shr before shs")

        # Check that the crowbar closes between the strobes alone, and that no sample moves there
        if any(start <= pulse[0] < a1_time for pulse in pulses["cb"]):
            raise MeasureFailed(f"{where} closes the crowbar before its A1 strobe")
        _one_pulse(pulses["cb"], a1_time, a2_time, "cb", where)
        for name in ("sel", "shs", "shr"):
            if any(a1_time <= pulse[0] <= a2_time for pulse in pulses[name]):
                raise MeasureFailed(f"{where} raises {name} between its strobes")

        # Check that colsel_n falls after shr and stays low through both strobes
        fall = [time for time in falls if shr[1] < time < a1_time]
        if len(fall) != 1 or any(fall[0] < time <= a2_time for time in rises):
            raise MeasureFailed(f"{where} does not hold colsel_n low from after shr through both strobes")

        # Take the outputs at the strobes' falling edges, with no lead time
        a1 = waves.at("bus_r", a1_time) - waves.at("bus_s", a1_time)
        a2 = waves.at("bus_r", a2_time) - waves.at("bus_s", a2_time)
        reads.append((a1, a2, waves.at("col", shr[1]), a1_time, a2_time))
        start = a2_time
    return reads


def core(folder, vdd):
    """Residual offset of the readout core alone, both branches sampling one column level, from its last read.

    The read must be steady: the read before it must give the same A1 - A2 within 20 uV. Both strobes must find
    each bus line within a live column's windows against the column level that the holds sampled."""
    waves = Waves.read(folder / "waves.txt")
    reads = _core_reads(waves, vdd)

    # Print every read and check the levels of each
    print(f"{'read':>4} {'A1_mV':>10} {'A2_mV':>10} {'A1-A2_mV':>10} {'col_V':>8}")
    for number, (a1, a2, col, a1_time, a2_time) in enumerate(reads, start=1):
        print(f"{number:>4} {a1 * 1e3:>10.4f} {a2 * 1e3:>10.4f} {(a1 - a2) * 1e3:>10.4f} {col:>8.4f}")
        for strobe, time in (("A1", a1_time), ("A2", a2_time)):
            for side in ("s", "r"):
                _in_windows(waves.at(f"bus_{side}", time), col, (f"bus_{side}", "the sampled column level"),
                            f"at the {strobe} strobe of read {number}", vdd)

    # Check that the last read is steady
    (earlier_a1, earlier_a2, *_), (a1, a2, col, *_) = reads[-2], reads[-1]
    change = (a1 - a2) - (earlier_a1 - earlier_a2)
    print(f"the last read differs from the one before by {change * 1e3:.4f} mV")
    if abs(change) > CORE_STEADY:
        raise MeasureFailed(f"the last two reads differ by {change * 1e3:.4f} mV, more than {CORE_STEADY * 1e3:g} mV, "
                            "so the core has not reached a steady read")
    return {"residual_mv": (a1 - a2) * 1e3, "raw_a1_mv": a1 * 1e3, "a2_mv": a2 * 1e3, "column_v": col,
            "read_change_mv": change * 1e3}


CURRENT_ROWS = {"fast": 4, "lp": 2}
SUPPLY_CHARGES = ("analog", "bias", "reset", "logic")


def _window(waves, vdd, fast, wanted):
    """(start, end) of the first `wanted` whole rows of the longest run of rows in one mode, leaving out the run's first row.

    A row runs from its sel rise to the next row's, so current that varies inside a row is averaged over whole rows.
    A run with fewer whole rows than wanted has failed."""
    mode = "fast" if fast else "low-power"
    rises = waves.crossings("row", 0.5, "rise")
    modes = [waves.at("fast_row", time) > vdd / 2 for time in rises]

    # Count the whole rows of each run after its first row
    best, index = None, 0
    while index < len(rises):
        last = index
        while last + 1 < len(rises) and modes[last + 1] == modes[index]:
            last += 1
        whole = min(last, len(rises) - 2) - index
        if modes[index] == fast and (best is None or whole > best[1]):
            best = (index + 1, whole)
        index = last + 1
    if best is None or best[1] < wanted:
        found = 0 if best is None else max(best[1], 0)
        raise MeasureFailed(f"the run holds {found} whole {mode} rows after the first, not the {wanted} that the bench scans")
    first = best[0]
    return rises[first], rises[first + wanted]


def _mean(waves, charge, start, end):
    """Average current over [start, end] from the running charge that the deck integrated before it resampled the run.

    The supply currents hold spikes of a few ns at the column select edges, which a resampled current would miss."""
    if not waves.time[0] <= start < end <= waves.time[-1]:
        raise WaveError(f"current: the window {start:.6g} s to {end:.6g} s does not lie inside the run")
    return (waves.at(charge, end) - waves.at(charge, start)) / (end - start)


def _reads_inside(waves, vdd, start, end):
    """(read start, A1, A2) of every read that starts inside [start, end]. A read starts where its row's sel falls."""
    level = vdd / 2
    firsts, seconds = waves.crossings("a1_strobe", level, "fall"), waves.crossings("a2_strobe", level, "fall")
    reads = []
    for begin in waves.crossings("row", 0.5, "fall"):
        if not start <= begin < end:
            continue
        a1 = [time for time in firsts if time > begin]
        a2 = [time for time in seconds if a1 and time > a1[0]]
        if not a2:
            raise MeasureFailed(f"the read from {begin * 1e6:.4f} us has no A1 and A2 strobe")
        reads.append((begin, a1[0], a2[0]))
    if not reads:
        raise MeasureFailed(f"no read starts between {start * 1e6:.4f} us and {end * 1e6:.4f} us")
    return reads


def _bias_disturbance(waves, reads, lead=5e-9):
    """Worst vbp moves of the reads from its level just before each read: (at A1, at A2, peak through the read)."""
    steps, settled, peaks = [], [], []
    for begin, a1, a2 in reads:
        before = waves.at("vbp", begin - lead)
        inside = (waves.time >= begin) & (waves.time <= a2)
        steps.append(abs(waves.at("vbp", a1) - before))
        settled.append(abs(waves.at("vbp", a2) - before))
        peaks.append(float(np.max(np.abs(waves["vbp"][inside] - before), initial=0.0)))
    return max(steps), max(settled), max(peaks)


IDLE_SETTLE = 50e-9


def _idle_load(waves, vdd, start, end):
    """Average current of the column's bus loads between reads inside [start, end].

    Each pause runs from one clock after a colsel_n rise, which leaves out the loads' turn-off, to the next fall.
    The current comes from the running charge q_load."""
    level = vdd / 2
    falls = waves.crossings("colsel_n", level, "fall")
    charge, length = 0.0, 0.0
    for edge in waves.crossings("colsel_n", level, "rise"):
        rise = edge + IDLE_SETTLE
        later = [time for time in falls if time > rise]
        if not later or rise < start or later[0] > end:
            continue
        charge += waves.at("q_load", later[0]) - waves.at("q_load", rise)
        length += later[0] - rise
    if length <= 0:
        raise MeasureFailed(f"no whole pause between reads lies between {start * 1e6:.4f} us and {end * 1e6:.4f} us")
    return charge / length


def current(folder, vdd):
    """Supply current per column in each mode, the vbp disturbance at the reads and the bus loads' current between them.

    The analog supply feeds the column and the lumped 127 others, and the bias is shared by all 128. The reset
    supply, which feeds the row drivers of rst and rd, and the logic supply are also taken over 128 columns and
    printed beside the analog figure, not added to it. Every supply must draw a positive current."""
    waves = Waves.read(folder / "waves.txt")
    add_codes(waves, vdd)
    values, worst = {}, {"vbp_step_mv": [], "vbp_settled_mv": [], "vbp_peak_mv": [], "idle_load_ua": []}
    for fast, name in ((False, "lp"), (True, "fast")):
        start, end = _window(waves, vdd, fast, CURRENT_ROWS[name])
        print(f"averaging {CURRENT_ROWS[name]} whole {name} rows from {start * 1e6:.4f} us to {end * 1e6:.4f} us")

        # Refuse a supply that gives current back, which a reversed sign in the deck would show
        drawn = {supply: _mean(waves, f"q_{supply}", start, end) for supply in SUPPLY_CHARGES}
        for supply, current in drawn.items():
            if not current > 0:
                raise WaveError(f"current: the {supply} supply draws {current * 1e6:.6g} uA over the {name} rows, not a positive current")

        # Share the array's analog supply and the bias among the 128 columns that draw them
        analog, bias = drawn["analog"], drawn["bias"]
        values[f"{name}_ua"] = (analog + bias) / SHARE * 1e6
        values[f"{name}_array_ua"] = analog * 1e6
        values[f"{name}_bias_ua"] = bias * 1e6
        values[f"{name}_rows"] = CURRENT_ROWS[name]

        # Print the reset supply apart, the row drivers of rst and rd on lines that cross all 128 columns
        values[f"reset_{name}_ua"] = drawn["reset"] / SHARE * 1e6

        # Print the logic supply apart, the kit buffers on the row lines and the shared column control lines
        logic = drawn["logic"] / SHARE
        values[f"{name}_logic_ua"] = logic * 1e6
        values[f"{name}_logic_share_pct"] = 100 * logic / (logic + (analog + bias) / SHARE)

        # Take the bias disturbance at each read and the bus load current between reads
        step, settled, peak = _bias_disturbance(waves, _reads_inside(waves, vdd, start, end))
        idle = _idle_load(waves, vdd, start, end)
        for figure, value in (("vbp_step_mv", step * 1e3), ("vbp_settled_mv", settled * 1e3), ("vbp_peak_mv", peak * 1e3),
                              ("idle_load_ua", idle * 1e6)):
            values[f"{figure[:-3]}_{name}{figure[-3:]}"] = value
            worst[figure].append(value)
    values |= {figure: max(found) for figure, found in worst.items()}
    return values


NOISE_PARTS = {"sample": 2, "crowbar": 1, "follower": 2}
STAGE_FILES = {stage: f"{stage}_stage_noise.txt" for stage in NOISE_PARTS}
FOLLOWER_STAGE = re.compile(r"\.x(follower|load)_([sr])\.")
FLAT_CORE_DEVICE = re.compile(r"\.xcore\.(x[^.]+)\.m")
STAGE_DEVICES = ("follower_s", "follower_r", "load_s", "load_r")
CORE_SIDES = {"s": {"hold_s", "source_s", "bus_s"}, "r": {"hold_r", "source_r", "bus_r"}}

# Parts that ngspice lists after a device's total, joined to its name by a dot (MOSFETs) or an underscore
# (diodes and resistors)
DEVICE_PARTS = ("id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal")
PART_NAME = re.compile(rf"^(.+)[._]({'|'.join(DEVICE_PARTS)})$")

# A device's parts and a stage's devices must add up to the printed totals within this share
NOISE_MATCH = 1e-3

# Blocks on the lines that all 128 columns share, whose noise moves every column of a row alike. The kit's
# logic cells are the drivers of the row lines and of the column control lines.
SHARED_BLOCKS = ("column_bias", "array_load", "row_driver")
KIT_LOGIC = "sky130_fd_sc_"

# Count the bench's bias reference as shared too, since it feeds the one bias block of all 128 columns
SHARED_BENCH_DEVICES = ("rreference",)

# List the devices of each stage down to this part in the printed table, and the rest in the file only
PRINTED_DEVICE = 0.01e-6


def core_output_devices(text):
    """{device: side} for the pfets of a flat readout_core, such as an extracted one, from the nets they touch.

    An extracted core has numbered devices, so its followers and column switches are known by their nets.
    A hierarchical core has none at its own level and gives an empty map."""
    match = re.search(r"(?ims)^\.subckt\s+readout_core\s.*?^\.ends", text)
    if not match:
        raise WaveError("noise: the cell netlist holds no readout_core")
    found = {}
    for line in match[0].replace("\n+", " ").splitlines()[1:]:
        fields = line.lower().split()
        if not fields or not fields[0].startswith("x") or not any("pfet" in field for field in fields):
            continue
        sides = [side for side, nets in CORE_SIDES.items() if nets & set(fields[1:5])]
        if len(sides) != 1:
            raise WaveError(f"noise: core device {fields[0]} touches the nets of {len(sides)} sides, not one")
        found[fields[0]] = sides[0]
    return found


def _number(value, what):
    try:
        return finite(value, what)
    except ValueError:
        raise WaveError(f"noise: {what} is {value!r}, not a number") from None


def device_noise(text, where="the device list"):
    """({device: integrated output noise}, stage total) from ngspice's per-device noise print.

    Every part line needs the total line of its device, every device's parts must add up to its total, and
    the devices must add up to the stage's printed total, so a cut or garbled list fails."""
    found, total = {}, []
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(r"onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*", line)
        if not match:
            raise WaveError(f"noise: {where} holds the line {line.strip()!r}, which is no name and value")
        if match[1] is None:
            total.append(_number(match[2], f"the total in {where}"))
        elif match[1] in found:
            raise WaveError(f"noise: {where} lists {match[1]} twice")
        else:
            found[match[1]] = _number(match[2], f"the noise of {match[1]} in {where}")
            if found[match[1]] < 0:
                raise WaveError(f"noise: {where} gives {match[1]} a negative noise, {match[2]}")
    if len(total) != 1:
        raise WaveError(f"noise: {where} prints the stage total onoise_total {len(total)} times, not once")
    if not found:
        raise WaveError(f"noise: {where} holds no onoise_total_ entry of a device")

    # Split the part lines from the device totals
    parts = {}
    for name in found:
        match = PART_NAME.match(name)
        if match:
            parts.setdefault(match[1], []).append(name)
    devices = {name: value for name, value in found.items() if not PART_NAME.match(name)}
    for device, names in parts.items():
        if device not in devices:
            raise WaveError(f"noise: {where} lists the part {names[0]} but no total line of its device {device}")

    # Check each device against its parts, and the stage against its devices
    for device, value in devices.items():
        if device not in parts:
            raise WaveError(f"noise: {where} lists {device} without its parts")
        summed = math.sqrt(sum(found[name] ** 2 for name in parts[device]))
        if not math.isclose(summed, value, rel_tol=NOISE_MATCH, abs_tol=1e-15):
            raise WaveError(f"noise: the parts of {device} in {where} give {summed:.6g} V, against its total {value:.6g} V")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(summed, total[0], rel_tol=NOISE_MATCH, abs_tol=1e-15):
        raise WaveError(f"noise: the devices in {where} give {summed:.6g} V, against the stage total {total[0]:.6g} V")
    return devices, total[0]


def _blocks(texts):
    """({subcircuit: its lines}, top-level lines) of netlists, continuation lines joined and control blocks left out."""
    blocks, top = {}, []
    for text in texts:
        current = None
        for line in re.sub(r"\n\+", " ", text.lower()).splitlines():
            words = line.split()
            keyword = words[0] if words else ""
            if keyword == ".subckt" and len(words) > 1:
                current = blocks.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif keyword == ".control":
                current = []
            elif keyword == ".endc":
                current = None
            elif current is not None:
                current.append(line)
            else:
                top.append(line)
    return blocks, top


def shared_instances(texts):
    """Instance paths of the shared blocks in a bench netlist, found by the subcircuit that each instance places.

    Instances of column_bias, array_load and row_driver, and every kit logic cell, sit on lines that all 128
    columns share. Each kind must be present, so a renamed block fails instead of leaving the row noise out."""
    blocks, top = _blocks(texts)
    found, kinds = set(), set()

    def walk(lines, prefix, depth):
        if depth > 20:
            raise WaveError("noise: the netlist nests its subcircuits more than 20 deep")
        for line in lines:
            fields = [field for field in line.split() if "=" not in field]
            if len(fields) < 2 or not fields[0].startswith("x"):
                continue
            path, cell = prefix + fields[0], fields[-1]
            kind = KIT_LOGIC if cell.startswith(KIT_LOGIC) else cell
            if kind in SHARED_BLOCKS or kind == KIT_LOGIC:
                found.add(path)
                kinds.add(kind)
            elif cell in blocks:
                walk(blocks[cell], path + ".", depth + 1)

    walk(top, "", 0)
    missing = [kind for kind in SHARED_BLOCKS + (KIT_LOGIC,) if kind not in kinds]
    if missing:
        raise WaveError(f"noise: the bench netlist places no {', '.join(missing)}, so its shared lines are not known")
    return found


def device_path(name):
    """Instance path of a device in ngspice's noise list, without the leading type letter."""
    return re.sub(r"^[a-z]\.", "", name.lower())


def is_shared(name, shared):
    path = device_path(name)
    return path in SHARED_BENCH_DEVICES or any(path.startswith(prefix + ".") for prefix in shared)


def _stage_table(stage, devices, total, shared, everything):
    """Lines of one stage's devices, largest first, in uV."""
    row = math.sqrt(sum(value ** 2 for name, value in devices.items() if is_shared(name, shared)))
    lines = [f"{stage} stage: {len(devices)} devices, total {total * 1e6:.3f} uV, shared lines {row * 1e6:.3f} uV",
             f"{'uV_rms':>10} {'shared':>6}  device"]
    ordered = sorted(devices.items(), key=lambda item: -item[1])
    listed = ordered if everything else [item for item in ordered if item[1] >= PRINTED_DEVICE]
    lines += [f"{value * 1e6:>10.3f} {'yes' if is_shared(name, shared) else 'no':>6}  {name}" for name, value in listed]
    rest = ordered[len(listed):]
    if rest:
        lines.append(f"{math.sqrt(sum(value ** 2 for _, value in rest)) * 1e6:>10.3f} {'':>6}  "
                     f"{len(rest)} more devices, each below {PRINTED_DEVICE * 1e6:g} uV")
    return lines


def noise_figures(stage_texts, netlist_texts, cells_text):
    """(figures, printed table, full table) of the noise bench from its three device lists and its netlists.

    Each stage's total is the root sum of its devices and must be positive. The readout noise counts each stage
    as often as it is sampled, and the row noise counts the shared lines' devices alike. The follower stage is
    also split into the four blocks that read the holds, by name in a hierarchical core and by net in a flat one."""
    shared = shared_instances(netlist_texts)
    stages, printed, table = {}, [], []
    for stage in NOISE_PARTS:
        if stage not in stage_texts:
            raise WaveError(f"noise: the {stage} stage's device list is missing")
        devices, total = device_noise(stage_texts[stage], f"the {stage} stage's list")
        if not total > 0:
            raise WaveError(f"noise: the {stage} stage total is {total:.4g} V, not positive")
        stages[stage] = (devices, total)
        printed += _stage_table(stage, devices, total, shared, False) + [""]
        table += _stage_table(stage, devices, total, shared, True) + [""]

    # Sum each stage and its shared part as often as the readout samples it
    row = {stage: math.sqrt(sum(value ** 2 for name, value in devices.items() if is_shared(name, shared)))
           for stage, (devices, _) in stages.items()}
    values = {"readout_uv": measure.noise_sum({stage: (stages[stage][1], count) for stage, count in NOISE_PARTS.items()}) * 1e6,
              "row_uv": measure.noise_sum({stage: (row[stage], count) for stage, count in NOISE_PARTS.items()}) * 1e6}
    values |= {f"{stage}_uv": stages[stage][1] * 1e6 for stage in NOISE_PARTS}
    values |= {f"{stage}_shared_uv": row[stage] * 1e6 for stage in NOISE_PARTS}
    values |= {f"{stage}_stage_devices": len(stages[stage][0]) for stage in NOISE_PARTS}

    # Sort the follower stage's devices by block, by name in a hierarchical core and by net in a flat one
    sides = core_output_devices(cells_text)
    blocks = {block: [] for block in STAGE_DEVICES}
    for name, value in stages["follower"][0].items():
        match = FOLLOWER_STAGE.search(name)
        flat = FLAT_CORE_DEVICE.search(name)
        if match:
            blocks[f"{match[1]}_{match[2]}"].append(value)
        elif flat and flat[1] in sides:
            blocks[f"follower_{sides[flat[1]]}"].append(value)
    for block, parts in blocks.items():
        if not parts:
            raise WaveError(f"noise: no device of {block} is in the follower stage's list")
    totals = {block: math.sqrt(sum(value ** 2 for value in parts)) for block, parts in blocks.items()}
    for block, value in totals.items():
        if not value > 0:
            raise WaveError(f"noise: the devices of {block} give {value:.4g} V, not a positive total")
    values |= {f"{block}_uv": value * 1e6 for block, value in totals.items()}
    values["load_share_pct"] = 100 * (totals["load_s"] ** 2 + totals["load_r"] ** 2) / stages["follower"][1] ** 2
    values["follower_devices"] = sum(len(parts) for parts in blocks.values())
    return values, printed, table


def noise(folder, vdd):
    """Readout and row noise from the three .noise runs of the deck, each with every device's part.

    The deck's own netlist, run.sp, and the cell netlist, cells.spice, tell the shared blocks and the core's
    devices apart. The whole table of every stage is kept in noise_devices.txt."""
    paths = {stage: folder / name for stage, name in STAGE_FILES.items()}
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (*paths.values(), deck, cells):
        if not path.is_file():
            raise WaveError(f"noise: {path} is missing")
    cells_text = cells.read_text(errors="replace")
    values, printed, table = noise_figures({stage: path.read_text(errors="replace") for stage, path in paths.items()},
                                           [deck.read_text(errors="replace"), cells_text], cells_text)
    (folder / "noise_devices.txt").write_text("\n".join(table) + "\n")
    print("\n".join(printed))
    return values


# Supplies of the supply bench in the order of their steps, with the vector that carries each
SUPPLIES = (("analog", "supply_analog"), ("reset", "supply_reset"), ("logic", "supply_logic"), ("bias", "supply_bias"))

# A step must reach this share of its size within its ramp, and the rest of the run must hold it
STEP_SHARE = 0.9
STEP_RAMP = 20e-9


def _supply_step(waves, vector):
    """(time, size) of the one step of a supply, from its level at the start and at the end of the run."""
    values = waves[vector]
    size = values[-1] - values[0]
    if not abs(size) > 0:
        raise MeasureFailed(f"{vector} never steps")
    crossings = waves.crossings(vector, values[0] + size / 2, "rise" if size > 0 else "fall")
    if len(crossings) != 1:
        raise MeasureFailed(f"{vector} crosses half its step {len(crossings)} times, not once")
    time = crossings[0]
    after = waves.time >= time + STEP_RAMP
    before = waves.time <= time - STEP_RAMP
    if not np.all(np.abs(values[after] - values[-1]) <= (1 - STEP_SHARE) * abs(size)) or \
            not np.all(np.abs(values[before] - values[0]) <= (1 - STEP_SHARE) * abs(size)):
        raise MeasureFailed(f"{vector} does not hold one clean step of {size * 1e3:.3f} mV")
    return time, size


def supply(folder, vdd):
    """Change of a fast row's A1 - A2 per volt of each supply, stepped inside that row's integration.

    Each supply steps once, between the reset that starts a read's integration and the read's signal sample.
    The stepped read is compared with the read before it, and that read with the one before it, whose difference is
    printed as the drift that a step's figure must stand well above."""
    waves = Waves.read(folder / "waves.txt")
    for _, vector in SUPPLIES:
        if vector not in waves.columns:
            raise WaveError(f"supply: the run has no vector {vector}")
    reads = [read for read in find_reads(waves, vdd) if read.valid]
    if any(read.row != 0 or not read.fast for read in reads):
        raise MeasureFailed("the supply run must read row 0 alone in fast mode")

    # Pair each step with the read whose integration holds it
    values, steps = {}, sorted((_supply_step(waves, vector), name) for name, vector in SUPPLIES)
    print(f"{'supply':>8} {'step_mV':>8} {'at_us':>9} {'change_mV':>10} {'drift_mV':>9} {'V_per_V':>9}")
    for (time, size), name in steps:
        hit = [index for index, read in enumerate(reads) if read.reset_before < time < read.shs[0]]
        if len(hit) != 1 or hit[0] < 2:
            raise MeasureFailed(f"the {name} step at {time * 1e6:.4f} us lies inside no read's integration after two steady reads")
        stepped, before, earlier = reads[hit[0]], reads[hit[0] - 1], reads[hit[0] - 2]
        if any(before.reset_before < other_time < stepped.reset_before for (other_time, _), _ in steps):
            raise MeasureFailed(f"another step falls between the two reads before the {name} step")
        change, drift = stepped.output - before.output, before.output - earlier.output
        values[f"{name}_v_per_v"] = abs(change / size)
        values[f"{name}_signed_v_per_v"] = change / size
        values[f"{name}_drift_mv"] = drift * 1e3
        print(f"{name:>8} {size * 1e3:>8.3f} {time * 1e6:>9.4f} {change * 1e3:>10.4f} {drift * 1e3:>9.4f} {change / size:>9.4f}")
    return values


# Lines of the start-up bench and the window each must reach and keep
STARTUP_LINES = ("vbn", "vcas")
STARTUP_SUPPLY = "v(vdd_bias)"
STARTUP_WINDOW = 1e-3

# The bias supply has started when it passes this share of its final level
STARTUP_SUPPLY_SHARE = 0.01

# Each line must move by less than a tenth of its window over the run's last 20 us, so its last value is
# its final level
STARTUP_FLAT_TIME = 20e-6
STARTUP_FLAT_SPAN = 0.1e-3


def _settled_at(waves, name, window, flat_start):
    """Last instant at which a line lies outside its window about its level at the end of the run."""
    values = waves[name]
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > window)[0]
    if not outside.size:
        raise MeasureFailed(f"{name} never leaves {window * 1e3:g} mV of its final {final:.4f} V, so it never started up")
    last = outside[-1]
    if waves.time[last + 1] > flat_start:
        raise MeasureFailed(f"{name} is still outside {window * 1e3:g} mV of its final level at "
                            f"{waves.time[last] * 1e6:.3f} us, inside the run's flat end")

    # Interpolate to the edge of the window that the line crosses last
    edge = final + np.sign(values[last] - final) * window
    start, end = values[last] - edge, values[last + 1] - edge
    share = start / (start - end)
    return float(waves.time[last] + share * (waves.time[last + 1] - waves.time[last]))


def startup(folder, vdd):
    """Time from power-up until the sinks' bias lines vbn and vcas both lie within 1 mV of their final levels.

    Power-up is the instant at which the bias supply first passes 1 % of its final level. A line's final level is
    its last value, which counts only where the line moves by less than 0.1 mV over the run's last 20 us."""
    waves = Waves.read(folder / "waves.txt")
    supply = waves[STARTUP_SUPPLY]
    if not abs(supply[-1] - vdd) <= 0.01 * vdd:
        raise WaveError(f"startup: the bias supply ends at {supply[-1]:.4f} V, not at the {vdd:g} V of the corner")
    if not supply[0] < STARTUP_SUPPLY_SHARE * supply[-1]:
        raise WaveError(f"startup: the bias supply starts at {supply[0]:.4f} V, already on")
    power_up = waves.crossings(STARTUP_SUPPLY, STARTUP_SUPPLY_SHARE * supply[-1], "rise")[0]

    # Check that every line lies flat at the end of the run
    flat_start = waves.time[-1] - STARTUP_FLAT_TIME
    if not flat_start > power_up:
        raise WaveError(f"startup: the run ends {(waves.time[-1] - power_up) * 1e6:.3f} us after power-up, "
                        f"within its {STARTUP_FLAT_TIME * 1e6:g} us flat end")
    flat = waves.time >= flat_start
    values = {}
    for name in STARTUP_LINES:
        span = np.ptp(waves[name][flat])
        if not span <= STARTUP_FLAT_SPAN:
            raise MeasureFailed(f"{name} moves by {span * 1e3:.4f} mV over the last {STARTUP_FLAT_TIME * 1e6:g} us, "
                                f"more than {STARTUP_FLAT_SPAN * 1e3:g} mV, so the run ends before it settles")
        values[f"{name}_us"] = (_settled_at(waves, name, STARTUP_WINDOW, flat_start) - power_up) * 1e6
        values[f"{name}_v"] = float(waves[name][-1])
        print(f"{name}: final {values[f'{name}_v']:.4f} V, within {STARTUP_WINDOW * 1e3:g} mV from "
              f"{values[f'{name}_us']:.3f} us after power-up")
    return {"bias_us": max(values[f"{name}_us"] for name in STARTUP_LINES)} | values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench run.")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("give the run folder and --vdd, or run under signoff, which sets SIGNOFF_DIR and SIGNOFF_VDD")
    print(f"measuring {args.bench} in {args.folder}", flush=True)
    try:
        values = globals()[args.bench](Path(args.folder), float(args.vdd))
    except MeasureFailed as failure:
        print(f"{args.bench} failed because {failure}")
        values = dict.fromkeys(FIGURES[args.bench], "failed")
    except WaveError as error:
        print(f"cannot measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, (float, int, np.floating)) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
