"""Datasheet plots of a sign-off run"""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from dulco.measure import MeasureFailed, transfer_fit
from dulco.post import NOISE_PARTS, NORMAL_STRETCH
from dulco.reads import EDGE, find_reads
from dulco.waves import WaveError, Waves

ELECTRON = 1.602176634e-19
FEMTO = 1e-15
CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ("fast", "low-power")
CORE_LAYOUT = "build/layout/readout_core.gds"
PLOTS = {"transfer": "datasheet_transfer.png", "settling": "datasheet_settling.png",
         "offset": "datasheet_offset.png", "noise": "datasheet_noise.png"}

# Read the ramp tables as the column bench's measurement prints them
RAMP_TITLES = {"low-power mode ramp": "low-power", "fast mode ramp": "fast"}
RAMP_HEADER = ["row", "charge_fC", "A1_mV", "A2_mV", "A1-A2_mV"]

# Allow for the rounding of A1 and A2 to 1 uV each in the ramp table
RAMP_ROUNDING_MV = 0.002

# Take both residuals of each offset sample, and compare their sigma with these sign-off rows
OFFSET_FIGURES = {"fast": "residual_mv", "low-power": "residual_lp_mv"}
SIGMA_ROWS = {"fast": "residual_offset", "low-power": "residual_offset_low_power"}

# Match printed figures to these shares, since the measurement prints six significant digits
PRINTED_MATCH = 1e-4
NOISE_MATCH = 1e-3

# Read the settling bench's table of normal rows
SETTLING_HEADER = ["row", "mode", "charge_fC", "signal_mV", "reset_mV", "after_change"]
SETTLING_ROW = re.compile(r"\s*(\d+)\s+(low-power|fast)\s+(\S+)\s+(\S+)\s+(\S+)\s+(yes|no)\s*")

# Show this much of the run around the plotted row, and this much before each sampling instant
ROW_MARGIN = 100e-9
APPROACH = 250e-9


class RunError(Exception):
    """A run folder that lacks an input of a plot, or holds one that cannot be read."""


@dataclasses.dataclass
class Ramp:
    """One photo-charge ramp of the column bench and its least-squares line."""

    charges_fc: np.ndarray
    outputs_mv: np.ndarray
    gain_uv_per_e: float
    offset_mv: float
    error_pct: float

    def line_mv(self):
        return self.offset_mv + self.gain_uv_per_e * self.charges_fc * FEMTO / ELECTRON * 1e-3


@dataclasses.dataclass
class Settling:
    """One normal full-scale fast row of the settling bench."""

    row: int
    charge_fc: float
    signal_error_mv: float
    reset_error_mv: float
    time: np.ndarray
    hold_s: np.ndarray
    hold_r: np.ndarray
    instants: dict


def read_figures(path):
    """{name: text} of the `name = value` lines of a measurement log."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        if match[1] in found:
            raise RunError(f"{path} prints {match[1]} twice")
        found[match[1]] = match[2]
    if not found:
        raise RunError(f"{path} holds no figure")
    return found


def number(figures, name, path):
    """One printed figure as a finite float."""
    if name not in figures:
        raise RunError(f"{path} has no figure {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise RunError(f"{path} gives {name} = {figures[name]}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{path} gives {name} = {figures[name]}, not a finite number")
    return value


def _numbers(words, path, number_of_line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise RunError(f"{path}: line {number_of_line} holds a field that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise RunError(f"{path}: line {number_of_line} holds a value that is not finite")
    return values


def read_ramps(path):
    """{mode: Ramp} of both ramps in the column bench's ramp table."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()

    # Split the table into blocks at blank lines
    blocks, block = [], []
    for index, line in enumerate(lines, start=1):
        if line.strip():
            block.append((index, line))
        elif block:
            blocks.append(block)
            block = []
    if block:
        blocks.append(block)

    # Read each ramp block
    ramps = {}
    for block in blocks:
        mode = RAMP_TITLES.get(block[0][1].strip())
        if mode is None:
            continue
        if mode in ramps:
            raise RunError(f"{path} holds the {mode} ramp twice")
        if len(block) < 2 or block[1][1].split() != RAMP_HEADER:
            raise RunError(f"{path}: the {mode} ramp has no header {' '.join(RAMP_HEADER)}")
        charges, outputs = [], []
        for position, (index, line) in enumerate(block[2:]):
            words = line.split()
            if len(words) != len(RAMP_HEADER):
                raise RunError(f"{path}: line {index} has {len(words)} fields, not {len(RAMP_HEADER)}")
            row, charge, a1, a2, output = _numbers(words, path, index)
            if row != position:
                raise RunError(f"{path}: line {index} is row {words[0]} where row {position} belongs")
            if abs(a1 - a2 - output) > RAMP_ROUNDING_MV:
                raise RunError(f"{path}: line {index} gives A1 - A2 = {output:g} mV against A1 {a1:g} mV and A2 {a2:g} mV")
            charges.append(charge)
            outputs.append(output)
        if len(charges) < 3:
            raise RunError(f"{path}: the {mode} ramp has {len(charges)} rows, fewer than 3")

        # Fit the ramp as the sign-off does
        try:
            fit = transfer_fit(np.array(charges) * FEMTO, np.array(outputs) * 1e-3)
        except (WaveError, MeasureFailed) as error:
            raise RunError(f"{path}: the {mode} ramp cannot be fitted, {error}") from None
        ramps[mode] = Ramp(np.array(charges), np.array(outputs), fit.gain * ELECTRON * 1e6, fit.offset * 1e3, fit.error_pct)

    for mode in MODES:
        if mode not in ramps:
            raise RunError(f"{path} holds no {mode} ramp")
    return ramps


def read_values(path):
    """{(row, corner): (value, where)} of a sign-off values table."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} has no header with the fields row, where and value")
        found = {}
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: line {line} gives {entry['value']!r}, not a number") from None
            corner = (entry["where"] or "").split(",")[0].strip()
            found[(entry["row"], corner)] = (value, entry["where"])
    return found


def read_offsets(spec):
    """{corner: {mode: residuals in mV}} of every mismatch sample of the offset bench."""
    folder = spec / "offset"
    if not folder.is_dir():
        raise RunError(f"{folder} is missing")
    offsets, counts = {}, {}
    for corner in CORNERS:
        # Find the samples of the corner, numbered from 1 without a gap
        samples = {}
        for path in folder.iterdir():
            match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
            if match:
                samples[int(match[1])] = path
        if not samples:
            raise RunError(f"{folder} holds no {corner} sample")
        if sorted(samples) != list(range(1, len(samples) + 1)):
            missing = sorted(set(range(1, max(samples) + 1)) - set(samples))
            raise RunError(f"{folder} lacks {corner} samples {missing}")
        counts[corner] = len(samples)

        # Read both residuals of each sample
        found = {mode: [] for mode in MODES}
        for index in sorted(samples):
            log = samples[index] / "post.log"
            figures = read_figures(log)
            for mode, name in OFFSET_FIGURES.items():
                found[mode].append(number(figures, name, log))
        offsets[corner] = {mode: np.array(values) for mode, values in found.items()}

        # Fail a corner whose samples all agree, since no mismatch reached them
        for mode, residuals in offsets[corner].items():
            if len(residuals) > 1 and np.ptp(residuals) == 0:
                raise RunError(f"the {corner} samples in {mode} mode all give {residuals[0]:g} mV, so they carry no mismatch")

    if len(set(counts.values())) != 1:
        raise RunError(f"{folder} holds unequal sample counts: " + ", ".join(f"{corner} {count}" for corner, count in counts.items()))
    return offsets


def check_sigmas(offsets, values):
    """Fail samples whose sigma differs from the one that the sign-off judged."""
    for corner, modes in offsets.items():
        for mode, residuals in modes.items():
            key = (SIGMA_ROWS[mode], corner)
            if key not in values:
                raise RunError(f"the values table has no row {key[0]} at {corner}")
            judged, where = values[key]
            if f"sigma of {len(residuals)} samples" not in where:
                raise RunError(f"the values table gives {key[0]} at {where!r}, not as the sigma of {len(residuals)} samples")
            sigma = float(np.std(residuals, ddof=1))
            if not math.isclose(sigma, judged, rel_tol=PRINTED_MATCH):
                raise RunError(f"the {corner} {mode} samples give a sigma of {sigma:.6g} mV, "
                               f"against {judged:.6g} mV in the values table")


def read_noise(path):
    """({contribution: uV rms}, total uV rms) of the noise bench, both reads of each stage counted."""
    figures = read_figures(path)
    names = ("readout", "sample", "crowbar", "follower", "follower_s", "follower_r", "load_s", "load_r")
    found = {name: number(figures, f"{name}_uv", path) for name in names}
    for name, value in found.items():
        if not value > 0:
            raise RunError(f"{path} gives {name}_uv = {value:g}, not positive")

    # Check that the four blocks make up the follower stage
    blocks = sum(found[name] ** 2 for name in ("follower_s", "follower_r", "load_s", "load_r"))
    if not math.isclose(math.sqrt(blocks), found["follower"], rel_tol=NOISE_MATCH):
        raise RunError(f"{path}: the follower and load blocks give {math.sqrt(blocks):.6g} uV, against follower_uv = {found['follower']:g}")

    # Count each stage as often as the readout samples it
    reads = NOISE_PARTS["follower"]
    parts = {
        "SHS and SHR sampling": found["sample"] * math.sqrt(NOISE_PARTS["sample"]),
        "crowbar opening": found["crowbar"] * math.sqrt(NOISE_PARTS["crowbar"]),
        "output followers": math.sqrt(reads * (found["follower_s"] ** 2 + found["follower_r"] ** 2)),
        "bus loads": math.sqrt(reads * (found["load_s"] ** 2 + found["load_r"] ** 2)),
    }
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    if not math.isclose(total, found["readout"], rel_tol=NOISE_MATCH):
        raise RunError(f"{path}: the stages give {total:.6g} uV, against readout_uv = {found['readout']:g}")
    return parts, found["readout"]


def read_vdd(deck, corner):
    """The supply of a run deck at a corner, from its title and its vdd parameter."""
    if not deck.is_file():
        raise RunError(f"{deck} is missing")
    text = deck.read_text(errors="replace")
    if not text.startswith(f"* run at {corner},"):
        raise RunError(f"{deck} does not begin with the title of a run at {corner}")

    # Take vdd, which the deck may set more than once
    found = set(re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text))
    if len(found) != 1:
        raise RunError(f"{deck} sets vdd to {len(found)} values, not one")
    try:
        vdd = float(found.pop())
    except ValueError:
        raise RunError(f"{deck} sets vdd to a value that is not a number") from None
    if not 0 < vdd < 5:
        raise RunError(f"{deck} sets vdd to {vdd:g} V")
    return vdd


def read_settling_table(path):
    """(row, mode, charge in fC, signal error in mV, reset error in mV, after a mode change) of every normal row."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    headers = [index for index, line in enumerate(lines) if line.split() == SETTLING_HEADER]
    if len(headers) != 1:
        raise RunError(f"{path} prints the settling table {len(headers)} times, not once")
    rows = []
    for index in range(headers[0] + 1, len(lines)):
        match = SETTLING_ROW.fullmatch(lines[index])
        if not match:
            break
        charge, signal, reset = _numbers(match.group(3, 4, 5), path, index + 1)
        rows.append((int(match[1]), match[2], charge, signal, reset, match[6] == "yes"))
    if not rows:
        raise RunError(f"{path}: the settling table has no row")
    return rows


def read_settling(folder):
    """The normal fast row of the largest charge that does not follow a mode change, with its hold nodes."""
    table = read_settling_table(folder / "post.log")
    steady = [entry for entry in table if entry[1] == "fast" and not entry[5]]
    if not steady:
        raise RunError(f"{folder / 'post.log'} lists no steady fast row")
    row, _, charge, signal, reset, _ = max(steady, key=lambda entry: entry[2])

    # Find the row's normal read in the run
    vdd = read_vdd(folder / "run.sp", "tt")
    try:
        waves = Waves.read(folder / "waves.txt")
        reads = [read for read in find_reads(waves, vdd) if read.valid and read.fast]
        if not reads:
            raise RunError(f"{folder / 'waves.txt'} holds no fast frame read")
        shortest = min(read.shs[1] - read.shs[0] for read in reads)
        matches = [read for read in reads if read.row == row and read.shs[1] - read.shs[0] < NORMAL_STRETCH * shortest
                   and read.charge is not None and abs(read.charge / FEMTO - charge) <= 1e-3 * charge + 1e-3]
        if len(matches) != 1:
            raise RunError(f"{folder / 'waves.txt'} holds {len(matches)} normal fast reads of row {row} with {charge:g} fC, not one")
        read = matches[0]
        start = max(read.sel_rise - ROW_MARGIN, waves.time[0])
        end = min(read.a2_time + ROW_MARGIN, waves.time[-1])
        inside = (waves.time >= start) & (waves.time <= end)
        hold_s, hold_r = waves["hold_s"][inside], waves["hold_r"][inside]
    except (WaveError, MeasureFailed) as error:
        raise RunError(f"{folder}: {error}") from None
    instants = {"shs": read.shs[1], "shr": read.shr[1], "A1": read.a1_time, "A2": read.a2_time}
    return Settling(row, charge, signal, reset, waves.time[inside], hold_s, hold_r, instants)


def _git(root, *arguments, binary=False):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=not binary)
    if result.returncode:
        return None
    return result.stdout


def run_name(run):
    """The short commit whose files equal every input that the run recorded, checked file by file."""
    root = _git(run, "rev-parse", "--show-toplevel")
    if root is None:
        raise RunError(f"{run} lies in no git clone, so the run cannot be named after a commit; name it with --name")
    root = Path(root.strip())
    commit = _git(root, "rev-parse", "--short", "HEAD")
    if commit is None:
        raise RunError(f"the clone at {root} has no commit; name the run with --name")
    commit = commit.strip()

    # Compare the recorded hash of each source input with the file at that commit. Built files and files
    # outside the clone are left out, since the commit does not hold them.
    checked = 0
    for report in sorted(run.glob("*/report.json")):
        for name, recorded in _inputs(report).items():
            path = os.path.normpath(name)
            if path.startswith(("build/", "../")) or os.path.isabs(path):
                continue
            content = _git(root, "show", f"HEAD:{path}", binary=True)
            if content is None or hashlib.sha256(content).hexdigest() != recorded:
                raise RunError(f"{path} at commit {commit} is not the file that the run used; name the run with --name")
            checked += 1
    if not checked:
        raise RunError(f"{run} holds no report.json with source inputs to check against commit {commit}")
    print(f"the run's {checked} source inputs match commit {commit}")
    return commit


def _inputs(report):
    """{path: sha256} of the inputs that a sign-off report recorded."""
    if not report.is_file():
        raise RunError(f"{report} is missing")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise RunError(f"{report} is no sign-off report with inputs") from None
    if not isinstance(inputs, dict) or not inputs:
        raise RunError(f"{report} records no inputs")
    return inputs


def netlist_label(run):
    """How the column benches simulated the core: from its layout where the run used the core's GDS."""
    return "extracted core" if CORE_LAYOUT in _inputs(run / "dulco" / "report.json") else "schematic"


def plot_transfer(ramps, caption, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    # Draw each ramp and its fitted line
    for mode, marker in zip(MODES, ("o", "s")):
        ramp = ramps[mode]
        points, = axes.plot(ramp.charges_fc, ramp.outputs_mv, marker, markersize=4,
                            label=f"{mode}, {ramp.gain_uv_per_e:.2f} uV/e-, worst deviation {ramp.error_pct:.2f} %")
        axes.plot(ramp.charges_fc, ramp.line_mv(), "-", linewidth=0.8, color=points.get_color())
    axes.set_xlabel("photo-charge (fC)")
    axes.set_ylabel("A1 - A2 (mV)")
    axes.set_title(f"Transfer at tt, column bench\n{caption}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def plot_settling(settling, caption, path):
    figure, (row_axes, zoom_axes) = plt.subplots(1, 2, figsize=(8.0, 3.8), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    start = settling.time[0]

    # Draw the hold nodes over the row and mark the sampling instants and strobes
    for name, values in (("hold_s", settling.hold_s), ("hold_r", settling.hold_r)):
        row_axes.plot((settling.time - start) * 1e6, values, linewidth=1, label=name)
    for name, instant in settling.instants.items():
        style = "--" if name in ("shs", "shr") else ":"
        row_axes.axvline((instant - start) * 1e6, color="grey", linestyle=style, linewidth=0.8)
        row_axes.annotate(name, ((instant - start) * 1e6, 1.0), xycoords=("data", "axes fraction"), fontsize=7,
                          ha="center", va="bottom")
    row_axes.set_xlabel("time from the row's start (us)")
    row_axes.set_ylabel("hold node (V)")
    row_axes.legend(fontsize=8, loc="center")
    row_axes.grid(alpha=0.3)

    # Draw the approach of each hold node to its level as its switch starts to open. The level at the sampling
    # instant itself already holds part of the switch's charge injection.
    for name, values, instant in (("hold_s", settling.hold_s, settling.instants["shs"]),
                                  ("hold_r", settling.hold_r, settling.instants["shr"])):
        opening = instant - EDGE
        near = (settling.time >= opening - APPROACH) & (settling.time <= opening)
        level = np.interp(opening, settling.time, values)
        zoom_axes.plot((settling.time[near] - opening) * 1e9, (values[near] - level) * 1e3, linewidth=1, label=name)
    zoom_axes.axhspan(-1, 1, color="green", alpha=0.1, label="1 mV")
    zoom_axes.set_ylim(-3, 3)
    zoom_axes.set_xlabel("time to the switch opening (ns)")
    zoom_axes.set_ylabel("against the level there (mV)")
    zoom_axes.legend(fontsize=8)
    zoom_axes.grid(alpha=0.3)

    figure.suptitle(f"Fast row {settling.row} at tt with {settling.charge_fc:g} fC, settling bench, {caption}\n"
                    f"samples {settling.signal_error_mv:.3f} mV (signal) and {settling.reset_error_mv:.3f} mV (reset) "
                    "from their settled values", fontsize=9)
    _save(figure, path)


def plot_offset(offsets, caption, path):
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)

    # Share the bins between corners and modes
    every = np.concatenate([values for modes in offsets.values() for values in modes.values()])
    bins = np.linspace(every.min(), every.max(), 25)
    count = len(next(iter(offsets.values()))["fast"])

    # Draw one panel for each mode and one outline for each corner
    for axes, mode in zip(panels, MODES):
        for corner, modes in offsets.items():
            residuals = modes[mode]
            axes.hist(residuals, bins=bins, histtype="step", linewidth=1.2,
                      label=f"{corner}, mean {residuals.mean():.3f}, sigma {np.std(residuals, ddof=1):.3f} mV")
        axes.set_title(f"{mode} mode", fontsize=9)
        axes.set_xlabel("A1 - A2 at zero signal (mV)")
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("samples")
    figure.suptitle(f"Residual offset, {count} mismatch samples at each corner, offset bench, {caption}", fontsize=9)
    _save(figure, path)


def plot_noise(parts, total, caption, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)

    # Draw the stages from the top and their total at the bottom
    names = list(parts) + ["total"]
    values = list(parts.values()) + [total]
    bars = axes.barh(names[::-1], values[::-1], color=["grey"] + ["tab:blue"] * len(parts))
    axes.bar_label(bars, labels=[f"{value:.0f} uV" for value in values[::-1]], fontsize=8, padding=3)
    axes.set_xlim(0, max(values) * 1.25)
    axes.set_xlabel("rms at the output, both reads counted (uV)")
    axes.set_title(f"Readout noise estimate at tt in fast mode\nfrom .noise and sampled kT/C, {caption}", fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    _save(figure, path)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}, {path.stat().st_size / 1024:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the folder of a whole sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=Path("build/signoff"), help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent, help="folder for the PNG files")
    parser.add_argument("--name", help="name of the run in the captions, in place of the commit that its inputs match")
    args = parser.parse_args(argv)
    spec = args.run / "dulco" / "spec"

    # Read every input before any plot is written
    try:
        print(f"reading the sign-off run in {args.run}", flush=True)
        name = args.name or run_name(args.run)
        caption = f"run {name}, {netlist_label(args.run)}"
        print(f"captions name {caption}")
        print(f"reading {spec / 'column/tt/ramp.txt'}")
        ramps = read_ramps(spec / "column" / "tt" / "ramp.txt")
        print(f"reading {spec / 'settling/tt'}")
        settling = read_settling(spec / "settling" / "tt")
        print(f"reading {spec / 'offset'} and {spec / 'values.csv'}")
        offsets = read_offsets(spec)
        check_sigmas(offsets, read_values(spec / "values.csv"))
        print(f"reading {spec / 'noise/tt/post.log'}")
        parts, total = read_noise(spec / "noise" / "tt" / "post.log")
    except RunError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # Draw the plots
    args.out.mkdir(parents=True, exist_ok=True)
    plot_transfer(ramps, caption, args.out / PLOTS["transfer"])
    plot_settling(settling, caption, args.out / PLOTS["settling"])
    plot_offset(offsets, caption, args.out / PLOTS["offset"])
    plot_noise(parts, total, caption, args.out / PLOTS["noise"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
