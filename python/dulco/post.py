"""Figures of each bench, from the waveforms that its deck wrote."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureFailed
from .reads import ROWS, add_codes, find_reads, frames
from .waves import WaveError, Waves, finite

ELECTRON = 1.602176634e-19
SHARE = 128
FIGURES = {
    "column": ["transfer_error_pct", "lag_mv", "fast_row_moves_in_row"],
    "column_fast": ["transfer_error_pct"],
    "linearity": ["range_mv", "error_pct", "dark_column_v"],
    "settling": ["row_cycle_lp_us", "row_cycle_fast_us", "sample_error_lp_mv", "sample_error_fast_mv"],
    "offset": ["residual_mv", "raw_a1_mv"],
    "current": ["lp_ua", "fast_ua"],
    "noise": ["readout_uv"],
}


def _ramp_table(title, reads):
    lines = [title, f"{'row':>4} {'charge_fC':>10} {'A1_mV':>10} {'A2_mV':>10} {'A1-A2_mV':>10}"]
    for read in reads:
        lines.append(f"{read.row:>4} {read.charge * 1e15:>10.4f} {read.a1 * 1e3:>10.3f} {read.a2 * 1e3:>10.3f} {read.output * 1e3:>10.3f}")
    return lines


def _mode(group, fast, what):
    if any(read.fast != fast for read in group):
        raise MeasureFailed(f"the {what} frame is not wholly in {'fast' if fast else 'low-power'} mode")


def _fit(group):
    return measure.transfer_fit([read.charge for read in group], [read.output for read in group])


def _moves_in_row(waves, vdd):
    """Changes of fast_row while a row is selected."""
    changes = waves.crossings("fast_row", vdd / 2, "rise") + waves.crossings("fast_row", vdd / 2, "fall")
    return sum(waves.at("row", time) > 0.5 for time in changes)


def column(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    low_power, fast, bright, dark, steady = frames(find_reads(waves, vdd), 5)
    _mode(low_power, False, "first ramp")
    for group, what in ((fast, "second ramp"), (bright, "bright"), (dark, "first dark"), (steady, "second dark")):
        _mode(group, True, what)
    fits = {"lp": _fit(low_power), "fast": _fit(fast)}
    table = _ramp_table("low-power mode ramp", low_power) + [""] + _ramp_table("fast mode ramp", fast)
    (folder / "ramp.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    # Compare the dark frame after a bright one with the dark frame after it, row by row
    lag = max(abs(first.output - second.output) for first, second in zip(dark, steady))
    values = {"transfer_error_pct": max(fit.error_pct for fit in fits.values()), "lag_mv": lag * 1e3,
              "fast_row_moves_in_row": _moves_in_row(waves, vdd)}
    for mode, fit in fits.items():
        values[f"gain_{mode}_uv_per_e"] = fit.gain * ELECTRON * 1e6
        values[f"transfer_error_{mode}_pct"] = fit.error_pct
    return values


def column_fast(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    ramp, = frames(find_reads(waves, vdd), 1)
    _mode(ramp, True, "ramp")
    fit = _fit(ramp)
    print("\n".join(_ramp_table("fast mode ramp", ramp)))
    return {"transfer_error_pct": fit.error_pct, "gain_fast_uv_per_e": fit.gain * ELECTRON * 1e6}


def linearity(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    reads = [read for group in frames(find_reads(waves, vdd), 2) for read in group]
    _mode(reads, True, "linearity")
    reads.sort(key=lambda read: read.charge)
    print("\n".join(_ramp_table("fast mode ramp past saturation", reads)))
    charges, outputs = [read.charge for read in reads], [read.output for read in reads]
    if reads[0].col is None:
        raise WaveError("linearity: the run has no vector col")
    return {"range_mv": measure.linear_range(charges, outputs) * 1e3, "error_pct": measure.linearity_error(charges, outputs),
            "dark_column_v": reads[0].col}


def _drift(waves, name, window):
    """Slope of a hold node over the second half of a held-open sample phase, where only dark current still moves it."""
    start, end = window
    inside = (waves.time >= (start + end) / 2) & (waves.time <= end)
    if inside.sum() < 3:
        raise WaveError(f"settling: the held-open phase from {start * 1e6:.4f} us has too few points to fit its drift")
    return float(np.polyfit(waves.time[inside], waves[name][inside], 1)[0])


def _settling_mode(waves, reads, fast, name):
    """Worst sample error of one mode against the held-open reads of the same charge, and the dark drift seen.

    The bench photodiode leaks, so every hold value drifts with the time since its pixel's reset. Each sample is
    referred back to its reset with the drift that the held-open phase shows, which leaves only the settling error."""
    ours = [read for read in reads if read.fast == fast and read.valid]
    if not ours:
        raise MeasureFailed(f"no valid read in {name} mode")
    shortest = min(read.shs[1] - read.shs[0] for read in ours)
    normal = [read for read in ours if read.shs[1] - read.shs[0] < 1.5 * shortest]
    paused = [read for read in ours if read.shs[1] - read.shs[0] > 5 * shortest and read.shr[1] - read.shr[0] > 5 * shortest]
    if not paused:
        raise MeasureFailed(f"no read in {name} mode has its sample phases held open")

    # Pair each held-open read with the normal read of the same charge
    errors, drifts = [], []
    for slow in paused:
        twin = min(normal, key=lambda read: abs(read.charge - slow.charge))
        if abs(twin.charge - slow.charge) > 0.01 * abs(slow.charge) + 1e-18:
            raise MeasureFailed(f"no normal read in {name} mode has the charge {slow.charge * 1e15:.4f} fC")
        signal_drift, reset_drift = _drift(waves, "hold_s", slow.shs), _drift(waves, "hold_r", slow.shr)
        drifts += [signal_drift, reset_drift]

        def signal(read):
            return read.hold_s - signal_drift * (read.shs[1] - read.reset_before)

        def reset(read):
            return read.hold_r - reset_drift * (read.shr[1] - read.own_reset)

        errors.append(measure.sample_error([signal(twin), reset(twin)], [signal(slow), reset(slow)]))
    return max(errors), len(paused), max(drifts, key=abs)


def _cycle(reads, fast):
    """The sel-to-sel period of rows that run at the sequencer's own pace in one mode."""
    steps = []
    for read, after in zip(reads, reads[1:]):
        if read.fast == fast and after.fast == fast:
            shortest = min(one.shs[1] - one.shs[0] for one in reads if one.fast == fast)
            if read.shs[1] - read.shs[0] < 1.5 * shortest:
                steps.append(after.sel_rise - read.sel_rise)
    if not steps:
        raise MeasureFailed(f"no whole row in {'fast' if fast else 'low-power'} mode")
    return max(steps)


def settling(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    reads = find_reads(waves, vdd)
    if any(read.hold_s is None or read.hold_r is None for read in reads):
        raise WaveError("settling: the run has no vectors hold_s and hold_r")
    values = {}
    for fast, name in ((False, "lp"), (True, "fast")):
        error, pairs, drift = _settling_mode(waves, reads, fast, name)
        cycle = _cycle(reads, fast)
        values[f"dark_drift_{name}_mv_per_us"] = drift * 1e-3
        values[f"sel_period_{name}_us"] = cycle * 1e6
        values[f"sample_error_{name}_mv"] = error * 1e3
        values[f"settled_pairs_{name}"] = pairs
        if error <= 1e-3:
            values[f"row_cycle_{name}_us"] = cycle * 1e6
        else:
            values[f"row_cycle_{name}_us"] = "failed"
            print(f"the {name} row cycle is not given because a sample lies {error * 1e3:.3f} mV from its settled value")
    return values


def offset(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    second = [read for read in find_reads(waves, vdd) if read.valid and read.row == 0]
    if not second:
        raise MeasureFailed("row 0 is never read after its first reset")
    read = second[0]
    return {"residual_mv": read.output * 1e3, "raw_a1_mv": read.a1 * 1e3, "a2_mv": read.a2 * 1e3}


def _window(waves, vdd, fast):
    """(start, end, rows): the longest run of whole rows in one mode, leaving out the first row of each run."""
    rises = waves.crossings("row", 0.5, "rise")
    modes = [waves.at("fast_row", time) > vdd / 2 for time in rises]
    best, index = None, 0
    while index < len(rises) - 1:
        if modes[index] != fast:
            index += 1
            continue
        last = index
        while last + 1 < len(rises) - 1 and modes[last + 1] == fast:
            last += 1
        if last > index and (best is None or last - index > best[2]):
            best = (rises[index + 1], rises[last + 1], last - index)
        index = last + 1
    if best is None:
        raise MeasureFailed(f"no two whole rows follow each other in {'fast' if fast else 'low-power'} mode")
    return best


def current(folder, vdd):
    waves = Waves.read(folder / "waves.txt")
    add_codes(waves, vdd)
    values = {}
    for fast, name in ((False, "lp"), (True, "fast")):
        start, end, rows = _window(waves, vdd, fast)
        analog = measure.average(waves.time, waves["i_analog"], start, end)
        bias = measure.average(waves.time, waves["i_bias"], start, end)
        values[f"{name}_ua"] = (analog + bias / SHARE) * 1e6
        values[f"{name}_column_ua"] = analog * 1e6
        values[f"{name}_bias_ua"] = bias * 1e6
        values[f"{name}_rows"] = rows
    return values


NOISE_PARTS = {"sample": 2, "crowbar": 1, "follower": 2}
FOLLOWER_STAGE = re.compile(r"\.x(follower|load)_[sr]\.")


def _printed(text, name, where):
    matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(matches) != 1:
        raise WaveError(f"noise: {where} prints {name} {len(matches)} times, not once")
    try:
        return finite(matches[0], f"noise: {name} in {where}")
    except ValueError:
        raise WaveError(f"noise: {name} in {where} is {matches[0]!r}, not a number") from None


def device_noise(text):
    """{device: integrated output noise} from ngspice's per-device noise print, without the parts of each device."""
    found = {}
    for name, value in re.findall(r"(?m)^onoise_total[._](\S+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = finite(value, f"noise of {name}")
        except ValueError:
            raise WaveError(f"noise: the noise of {name} is {value!r}, not a number") from None
    if not found:
        raise WaveError("noise: the device list holds no onoise_total_ entry")

    # Drop each device's parts, which ngspice names after the device with _ or . and the part
    return {name: value for name, value in found.items()
            if not any(name.startswith((other + "_", other + ".")) for other in found if other != name)}


def noise(folder, vdd):
    """Sampled noise of each stage, from the .noise runs of the deck.

    The sampling and crowbar stages are whole .noise totals printed in run.log. The follower stage is the
    root sum of the devices of both output followers and both bus loads, from follower_noise.txt."""
    log, devices = folder / "run.log", folder / "follower_noise.txt"
    for path in (log, devices):
        if not path.is_file():
            raise WaveError(f"noise: {path} is missing")
    text = log.read_text(errors="replace")
    found = {name: _printed(text, f"noise_{name}_v", "run.log") for name in ("sample", "crowbar")}
    stage = [value for name, value in device_noise(devices.read_text(errors="replace")).items() if FOLLOWER_STAGE.search(name)]
    if not stage:
        raise WaveError("noise: no device of the followers or bus loads is in follower_noise.txt")
    found["follower"] = measure.noise_sum({str(k): (value, 1) for k, value in enumerate(stage)})
    total = measure.noise_sum({name: (found[name], count) for name, count in NOISE_PARTS.items()})
    values = {"readout_uv": total * 1e6}
    values |= {f"{name}_uv": found[name] * 1e6 for name in NOISE_PARTS}
    values["follower_devices"] = len(stage)
    return values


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
