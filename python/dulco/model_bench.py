"""Model bench of the column"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .model import ELECTRON, ColumnParameters, Curve, ModelError
from .waves import WaveError, Waves

DECKS = Path("benches") / "model"

# Time the rows as drive.spice does
CLOCK = 50e-9
ROW_CLOCKS = 39
FIRST_ROW = 100e-9

# Count these rows of each deck. The first two rows of every deck clear the history of the start.
PIXEL_ROWS = range(2, 16)
CORE_ROWS = range(2, 16)
COLUMN_ROWS = range(2, 6)
MISMATCH_ROW = 2
READOUTS = 8

# Read each hold node this long before the read starts, after both sampling switches have opened
BEFORE_READ = 5e-9

# Refuse a run whose rows do not start within this of the deck's timing
TIMING_TOLERANCE = 3e-9

# Refuse photo-charges of successive rows that differ by less than this, since they give no slope
CHARGE_STEP = 0.1e-15

# Count the pixel and sink as the column line, and the bias, its reference and the lumped array as the shared
# bias, by instance name. The block run carries the other 127 columns on the bias lines, as the column does.
COLUMN_DEVICE = re.compile(r"\.x(pixel|sink)\.")
BIAS_DEVICE = re.compile(r"^x(bias|array)\.|^rreference$")

# Run the noise bench's own deck for the transistor figure of the readout noise
NOISE_BENCH = Path("benches") / "noise.sp"
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation aborted).*$")
CAPACITANCE = re.compile(r"(?m)^(@c\.\S+\[capacitance\])\s*=\s*(\S+)\s*$")

# Print these figures as failed when the circuit does not do its job
FIGURES = ("gain_error_pct", "gain_error_signed_pct", "noise_error_pct")


class BenchFailed(Exception):
    """A simulation failed or gave a run that the model cannot use, so there is no figure."""


def edge(row, step):
    """Time of a control edge, as drive.spice sets it."""
    return FIRST_ROW + (row * ROW_CLOCKS + step) * CLOCK + 1e-9


def _subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def expand(path, supplied, variables):
    """Lines of a deck with its own includes inlined and $NAME variables filled in.

    Subcircuits that signoff supplies in its netlist are dropped from the inlined files, as signoff does for
    a plain deck, so every block is simulated exactly once and as signoff gives it."""
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""

        # Keep the run's own files as includes and inline the project's
        if keyword == ".include":
            if words[1].startswith("$"):
                target = re.sub(r"\$(\w+)", lambda match: variables.get(match[1], match[0]), words[1])
                if "$" in target:
                    raise BenchFailed(f"{path}: {words[1]} is not set")
                lines.append(f".include {target}")
            else:
                lines += expand((path.parent / words[1]).resolve(), supplied, variables)
            continue

        # Drop the supplied subcircuits
        if keyword == ".subckt" and words[1].lower() in supplied:
            skipping = True
        if not skipping:
            filled = re.sub(r"\$(\w+)", lambda match: variables.get(match[1], match[0]), line)
            if re.search(r"\$\w", filled):
                raise BenchFailed(f"{path}: a variable in {line.strip()!r} is not set")
            lines.append(filled)
        if skipping and keyword == ".ends":
            skipping = False
    return lines


class Runner:
    """Runs the model decks in one folder and keeps their CPU time."""

    def __init__(self, folder, variables):
        self.folder = folder
        self.variables = dict(variables)
        self.supplied = _subckt_names(Path(variables["SIGNOFF_NETLIST"]).read_text(errors="replace"))
        self.cpu = {}

    def run(self, name, output, source=None):
        """Run a model deck, or with source a bench deck, which gets the run's header and netlist put in front."""
        deck = self.folder / f"{name}.sp"
        if source is None:
            lines = expand(DECKS / f"{name}.sp", self.supplied, self.variables)
        else:
            lines = expand(source, self.supplied, self.variables)
            lines = [lines[0], f".include {self.variables['SIGNOFF_HEADER']}", f".include {self.variables['SIGNOFF_NETLIST']}"] + lines[1:]
        deck.write_text("\n".join(lines) + "\n")
        print(f"running the {name} deck", flush=True)

        # Run ngspice and keep its log
        before = os.times()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        self.cpu[name] = after.children_user - before.children_user + after.children_system - before.children_system
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        print(f"the {name} deck took {self.cpu[name]:.1f} s of CPU time", flush=True)

        # Fail on any error that ngspice reports, even with a zero exit status
        error = NGSPICE_ERROR.search(log)
        if result.returncode != 0 or error:
            raise BenchFailed(f"the {name} deck failed with exit status {result.returncode}: "
                              f"{error[0].strip() if error else 'no message'}")
        for path in [output] if isinstance(output, str) else output:
            if not (self.folder / path).is_file():
                raise BenchFailed(f"the {name} deck wrote no {path}")
        return log


def _check_rows(waves, rows, vdd, what):
    """Fail unless sel0 rises at the start of every row that counts."""
    rises = waves.crossings("sel", vdd / 2, "rise")
    for row in rows:
        if not any(abs(rise - edge(row, 0)) < TIMING_TOLERANCE for rise in rises):
            raise BenchFailed(f"{what}: row {row} does not start at {edge(row, 0) * 1e6:.4f} us")


def _charges(waves, rows):
    """Photo-charge delivered between the previous row's sel fall and each row's sel rise, from the photocurrent."""
    time, current = waves.time, waves["photocurrent"]
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    charges = [float(np.interp(edge(row, 0), time, running) - np.interp(edge(row - 1, 29), time, running)) for row in rows]
    if any(later - earlier < CHARGE_STEP for earlier, later in zip(charges, charges[1:])):
        raise BenchFailed(f"the photo-charges {', '.join(f'{q * 1e15:.3f}' for q in charges)} fC do not rise row by row")
    return charges


def pixel_run(runner, vdd):
    """Floating diffusion and column levels at both sampling instants of every row."""
    runner.run("pixel", "pixel.txt")
    waves = Waves.read(runner.folder / "pixel.txt")
    _check_rows(waves, PIXEL_ROWS, vdd, "pixel")
    found = {"charge": _charges(waves, PIXEL_ROWS)}
    for name, step in (("signal", 11), ("reset", 28)):
        found[f"fd_{name}"] = [waves.at("fd", edge(row, step)) for row in PIXEL_ROWS]
        found[f"column_{name}"] = [waves.at("column", edge(row, step)) for row in PIXEL_ROWS]
    return found


def core_run(runner, vdd):
    """Column, hold, source and bus levels at the sampling instants, before the read and at both strobes."""
    runner.run("core", "core.txt")
    waves = Waves.read(runner.folder / "core.txt")
    _check_rows(waves, CORE_ROWS, vdd, "core")
    times = {"signal": 11, "reset": 28, "a1": 33, "a2": 37}
    found = {"column_signal": [waves.at("column", edge(row, times["signal"])) for row in CORE_ROWS],
             "column_reset": [waves.at("column", edge(row, times["reset"])) for row in CORE_ROWS]}
    for node in ("hold_s", "hold_r", "source_s", "source_r", "bus_s", "bus_r"):
        found[f"{node}_before"] = [waves.at(node, edge(row, 29) - BEFORE_READ) for row in CORE_ROWS]
        for strobe in ("a1", "a2"):
            found[f"{node}_{strobe}"] = [waves.at(node, edge(row, times[strobe])) for row in CORE_ROWS]
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(word):
    """A SPICE value such as 1.2e-13, 10f or 0.5p."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)[a-z]*", word.lower())
    if not match:
        raise BenchFailed(f"{word!r} is not a SPICE value")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def flatten(text, name, prefix):
    """(path, model, nets, value) of every kit device and capacitor in a subcircuit of a netlist, its children expanded."""
    blocks = {}
    joined = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\s*\.ends", joined):
        blocks[match[1].lower()] = (match[2].lower().split(), match[3].lower().splitlines())
    if name not in blocks:
        raise BenchFailed(f"the netlist holds no subcircuit {name}")

    def walk(cell, prefix, mapping):
        ports, lines = blocks[cell]
        mapping = mapping or {port: port for port in ports}
        net = lambda local: mapping.get(local, f"{prefix}{local}")
        for line in lines:
            fields = [field for field in line.split() if "=" not in field]
            if not fields or fields[0][0] not in "xc":
                continue
            if fields[0][0] == "c":
                yield f"{prefix}{fields[0]}", "c", [net(fields[1]), net(fields[2])], spice_number(fields[3])
            elif fields[-1] in blocks:
                inner_ports = blocks[fields[-1]][0]
                yield from walk(fields[-1], f"{prefix}{fields[0]}.", dict(zip(inner_ports, map(net, fields[1:-1]))))
            else:
                yield f"{prefix}{fields[0]}", fields[-1], [net(field) for field in fields[1:-1]], None
    return list(walk(name, prefix, None))


def hold_units(netlist_text):
    """{hold net: ([ngspice names of its MIM units], wiring capacitance)} of the readout core as Xcore."""
    devices = flatten(netlist_text, "readout_core", "xcore.")
    found = {}
    for hold in ("hold_s", "hold_r"):
        net = f"xcore.{hold}"
        units = [f"@c.{path}.c1[capacitance]" for path, kind, nets, _ in devices
                 if kind == "sky130_fd_pr__cap_mim_m3_1" and net in nets]
        wiring = sum(value for _, kind, nets, value in devices if kind == "c" and net in nets)
        if not units:
            raise BenchFailed(f"the readout core has no MIM unit on {hold}")
        found[hold] = (units, wiring)
    return found


def noise_run(runner, netlist_text):
    """Hold capacitances, column line noise per sample and follower noise per line and read."""
    units = hold_units(netlist_text)
    runner.variables["MODEL_HOLD_UNITS"] = " ".join(name for names, _ in units.values() for name in names)
    log = runner.run("noise", "read_noise.txt")

    # Sum each hold's MIM units and its extracted wiring
    printed = {name: float(value) for name, value in CAPACITANCE.findall(log)}
    capacitance = {}
    for hold, (names, wiring) in units.items():
        missing = [name for name in names if name not in printed]
        if missing:
            raise BenchFailed(f"the noise deck printed no value for {', '.join(missing)}")
        capacitance[hold] = sum(printed[name] for name in names) + wiring

    # Split the devices by stage
    sample, _ = post.device_noise((runner.folder / "sample_noise.txt").read_text(errors="replace"), "the model's sample list")
    read, _ = post.device_noise((runner.folder / "read_noise.txt").read_text(errors="replace"), "the model's read list")
    column = [value for name, value in sample.items() if COLUMN_DEVICE.search(name)]
    bias = [value for name, value in sample.items() if BIAS_DEVICE.search(post.device_path(name))]
    sides = post.core_output_devices(netlist_text)
    follower = [value for name, value in read.items() if post.FOLLOWER_STAGE.search(name)
                or (post.FLAT_CORE_DEVICE.search(name) and post.FLAT_CORE_DEVICE.search(name)[1] in sides)]
    if not column or not bias or not follower:
        raise BenchFailed(f"the noise deck lists {len(column)} column devices, {len(bias)} bias devices "
                          f"and {len(follower)} follower devices")
    root_sum = lambda values: measure.noise_sum({str(k): (value, 1) for k, value in enumerate(values)})
    return {"hold_capacitance_signal": capacitance["hold_s"], "hold_capacitance_reset": capacitance["hold_r"],
            "column_noise": root_sum(column), "bias_noise": root_sum(bias), "follower_noise": root_sum(follower) / math.sqrt(2)}


def transistor_noise(runner, netlist_text):
    """Readout and row noise of the transistor column from the noise bench's own analyses on this run's netlist."""
    outputs = list(post.STAGE_FILES.values())
    runner.run("readout_noise", outputs, source=NOISE_BENCH)
    stages = {stage: (runner.folder / name).read_text(errors="replace") for stage, name in post.STAGE_FILES.items()}
    deck = (runner.folder / "readout_noise.sp").read_text(errors="replace")
    values, _, table = post.noise_figures(stages, [deck, netlist_text], netlist_text)
    (runner.folder / "readout_noise_devices.txt").write_text("\n".join(table) + "\n")
    return values


def mismatch_run(runner, vdd):
    """Spread over the readouts of the injection steps, the follower offsets and the crowbar step, and of A1 - A2 and A1."""
    runner.run("mismatch", "mismatch.txt")
    waves = Waves.read(runner.folder / "mismatch.txt")
    _check_rows(waves, [MISMATCH_ROW], vdd, "mismatch")
    row = MISMATCH_ROW
    parts = {name: [] for name in ("injection_signal", "injection_reset", "follower_signal", "follower_reset", "crowbar",
                                   "residual", "raw")}
    for k in range(1, READOUTS + 1):
        at = lambda node, time: waves.at(f"{node}_{k}", time)
        parts["injection_signal"].append(at("hold_s", edge(row, 29) - BEFORE_READ) - at("col", edge(row, 11)))
        parts["injection_reset"].append(at("hold_r", edge(row, 29) - BEFORE_READ) - at("col", edge(row, 28)))
        parts["follower_signal"].append(at("bus_s", edge(row, 37)) - at("hold_s", edge(row, 37)))
        parts["follower_reset"].append(at("bus_r", edge(row, 37)) - at("hold_r", edge(row, 37)))
        parts["crowbar"].append(at("hold_r", edge(row, 37)) - at("hold_s", edge(row, 37)))
        a1 = at("bus_r", edge(row, 33)) - at("bus_s", edge(row, 33))
        a2 = at("bus_r", edge(row, 37)) - at("bus_s", edge(row, 37))
        parts["residual"].append(a1 - a2)
        parts["raw"].append(a1)
    return {name: float(np.std(values, ddof=1)) for name, values in parts.items()}


def _coupling(lift, jump, what):
    """Least-squares ratio of the hold lift to the source jump, through zero."""
    lift, jump = np.asarray(lift), np.asarray(jump)
    if not np.all(jump > 0):
        raise BenchFailed(f"a {what} follower source falls at the read start, so the lift model does not hold")
    return float(np.sum(lift * jump) / np.sum(jump * jump))


def _vsg(hold_a1, source_a1, hold_a2, source_a2):
    """(offset, slope) of a follower's Vsg against its hold level, over both strobes of every row."""
    hold = np.concatenate((hold_a1, hold_a2))
    slope, offset = np.polyfit(hold, np.concatenate((source_a1, source_a2)) - hold, 1)
    return float(offset), float(slope)


def build(corner, temperature, pixel, core, noise, mismatch):
    """Model parameters of one corner from the block runs."""
    column_reset = float(np.mean(pixel["column_reset"]))

    # Sampling: each hold before the read against the column level at its sampling instant
    column_signal, column_reset_core = np.array(core["column_signal"]), np.array(core["column_reset"])
    hold_signal, hold_reset = np.array(core["hold_s_before"]), np.array(core["hold_r_before"])

    # Read start: the tied sources idle above the lower hold, then each jumps to its follower's level
    lower = np.minimum(hold_signal, hold_reset)
    idle = (np.array(core["source_s_before"]) + np.array(core["source_r_before"])) / 2
    read_signal, read_reset = np.array(core["hold_s_a1"]), np.array(core["hold_r_a1"])
    source_signal, source_reset = np.array(core["source_s_a1"]), np.array(core["source_r_a1"])

    # Crowbar: each side after it opens against the level that charge sharing gives
    total = noise["hold_capacitance_signal"] + noise["hold_capacitance_reset"]
    shared = (noise["hold_capacitance_signal"] * read_signal + noise["hold_capacitance_reset"] * read_reset) / total
    after_signal, after_reset = np.array(core["hold_s_a2"]), np.array(core["hold_r_a2"])

    return ColumnParameters(
        corner=corner, temperature=temperature,
        fd_signal=Curve(tuple(pixel["charge"]), tuple(pixel["fd_signal"]), "fd_signal"),
        pixel=Curve(tuple(pixel["fd_signal"]), tuple(pixel["column_signal"]), "pixel"), column_reset=column_reset,
        injection_signal=Curve(tuple(column_signal), tuple(hold_signal - column_signal), "injection_signal"),
        injection_reset=float(np.mean(hold_reset - column_reset_core)),
        hold_capacitance_signal=noise["hold_capacitance_signal"], hold_capacitance_reset=noise["hold_capacitance_reset"],
        idle_source=Curve(tuple(lower), tuple(idle - lower), "idle_source"),
        coupling_signal=_coupling(read_signal - hold_signal, source_signal - idle, "signal"),
        coupling_reset=_coupling(read_reset - hold_reset, source_reset - idle, "reset"),
        vsg_signal=_vsg(read_signal, source_signal, after_signal, core["source_s_a2"]),
        vsg_reset=_vsg(read_reset, source_reset, after_reset, core["source_r_a2"]),
        follower_a1_signal=Curve(tuple(read_signal), tuple(core["bus_s_a1"]), "follower_a1_signal"),
        follower_a1_reset=Curve(tuple(read_reset), tuple(core["bus_r_a1"]), "follower_a1_reset"),
        follower_a2_signal=Curve(tuple(after_signal), tuple(core["bus_s_a2"]), "follower_a2_signal"),
        follower_a2_reset=Curve(tuple(after_reset), tuple(core["bus_r_a2"]), "follower_a2_reset"),
        crowbar_signal=Curve(tuple(shared), tuple(after_signal - shared), "crowbar_signal"),
        crowbar_reset=Curve(tuple(shared), tuple(after_reset - shared), "crowbar_reset"),
        column_noise=noise["column_noise"], bias_noise=noise["bias_noise"], follower_noise=noise["follower_noise"],
        injection_sigma_signal=mismatch["injection_signal"], injection_sigma_reset=mismatch["injection_reset"],
        follower_sigma_signal=mismatch["follower_signal"], follower_sigma_reset=mismatch["follower_reset"],
        crowbar_sigma=mismatch["crowbar"])


def column_run(runner, vdd):
    """Photo-charge and A1 - A2 of every row of the transistor column that counts."""
    runner.run("column", "column.txt")
    waves = Waves.read(runner.folder / "column.txt")
    _check_rows(waves, COLUMN_ROWS, vdd, "column")
    outputs = []
    for row in COLUMN_ROWS:
        a1 = waves.at("bus_r", edge(row, 33)) - waves.at("bus_s", edge(row, 33))
        a2 = waves.at("bus_r", edge(row, 37)) - waves.at("bus_s", edge(row, 37))
        outputs.append(a1 - a2)
    return {"charge": _charges(waves, COLUMN_ROWS), "output": outputs,
            "fd": [waves.at("fd", edge(row, 11)) for row in COLUMN_ROWS]}


def _levels(folder, pixel):
    """Write the floating-diffusion levels of the pixel run as parameters for the decks that drive a pixel."""
    lines = [f".param signal_level{row}={level:.7g}" for row, level in zip(PIXEL_ROWS, pixel["fd_signal"])]
    lines.append(f".param reset_level={float(np.mean(pixel['fd_reset'])):.7g}")
    path = folder / "levels.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, environment):
    """Every figure of the model bench at one corner."""
    vdd = float(environment["SIGNOFF_VDD"])
    temperature = float(environment["SIGNOFF_TEMP"]) + 273.15
    runner = Runner(folder, {name: environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")})
    netlist_text = Path(environment["SIGNOFF_NETLIST"]).read_text(errors="replace")

    # Simulate the blocks
    pixel = pixel_run(runner, vdd)
    runner.variables["MODEL_LEVELS"] = str(_levels(folder, pixel))
    core = core_run(runner, vdd)
    noise = noise_run(runner, netlist_text)
    mismatch = mismatch_run(runner, vdd)

    # Build the model and keep its parameters with the run
    parameters = build(environment["SIGNOFF_CORNER"], temperature, pixel, core, noise, mismatch)
    (folder / "parameters.json").write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")

    # Simulate the transistor column and compare the gains over its charges
    column = column_run(runner, vdd)
    transistor = measure.transfer_fit(column["charge"], column["output"]).gain
    predicted = model.conversion_gain(parameters, column["charge"])
    error = model.gain_error_pct(predicted, transistor)

    # Print the rows of both
    print(f"{'charge_fC':>10} {'transistor_mV':>14} {'model_mV':>10} {'fd_V':>8} {'model_fd_V':>10}")
    for charge, measured, fd in zip(column["charge"], column["output"], column["fd"]):
        print(f"{charge * 1e15:>10.4f} {measured * 1e3:>14.3f} {model.output(parameters, charge) * 1e3:>10.3f} "
              f"{fd:>8.4f} {model.fd_voltage(parameters, charge):>10.4f}")

    # Compare the model's readout noise with the noise bench's analyses of the transistor column
    bench = transistor_noise(runner, netlist_text)
    model_noise = model.readout_noise(parameters)
    noise_error = model.noise_error_pct(model_noise, bench["readout_uv"] * 1e-6)
    print(f"readout noise: model {model_noise * 1e6:.2f} uV, transistors {bench['readout_uv']:.2f} uV; "
          f"row noise: model {model.row_noise(parameters) * 1e6:.2f} uV, transistors {bench['row_uv']:.2f} uV")

    low, high = min(column["charge"]), max(column["charge"])
    fd_low, fd_high = model.fd_voltage(parameters, high), model.fd_voltage(parameters, low)
    return {"gain_error_pct": abs(error), "gain_error_signed_pct": error,
            "model_gain_uv_per_e": predicted * ELECTRON * 1e6, "transistor_gain_uv_per_e": transistor * ELECTRON * 1e6,
            "fd_capacitance_ff": model.fd_capacitance(parameters, low, high) * 1e15,
            "pixel_gain": model.pixel_gain(parameters, fd_low, fd_high),
            "coupling_signal": parameters.coupling_signal, "coupling_reset": parameters.coupling_reset,
            "injection_signal_fc": model.injection_charge(parameters.injection_signal.at(parameters.column_reset),
                                                          parameters.hold_capacitance_signal) * 1e15,
            "injection_reset_fc": model.injection_charge(parameters.injection_reset, parameters.hold_capacitance_reset) * 1e15,
            "hold_capacitance_signal_pf": parameters.hold_capacitance_signal * 1e12,
            "hold_capacitance_reset_pf": parameters.hold_capacitance_reset * 1e12,
            "readout_noise_uv": model_noise * 1e6, "transistor_readout_noise_uv": bench["readout_uv"],
            "noise_error_pct": abs(noise_error), "noise_error_signed_pct": noise_error,
            "row_noise_uv": model.row_noise(parameters) * 1e6, "transistor_row_noise_uv": bench["row_uv"],
            "column_noise_uv": parameters.column_noise * 1e6, "bias_noise_uv": parameters.bias_noise * 1e6,
            "follower_noise_uv": parameters.follower_noise * 1e6,
            "residual_sigma_mv": model.residual_sigma(parameters) * 1e3, "raw_sigma_mv": model.raw_sigma(parameters) * 1e3,
            "readouts_residual_sigma_mv": mismatch["residual"] * 1e3, "readouts_raw_sigma_mv": mismatch["raw"] * 1e3,
            "cpu_s": sum(runner.cpu.values())}


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        print(f"model bench: {', '.join(missing)} not set; run it under signoff", file=sys.stderr)
        return 1
    folder = Path(environment["SIGNOFF_DIR"])
    print(f"model bench at {environment['SIGNOFF_CORNER']} in {folder}", flush=True)
    try:
        values = run(folder, environment)
    except measure.MeasureFailed as failure:
        print(f"model failed because {failure}")
        values = dict.fromkeys(FIGURES, "failed")
    except (BenchFailed, ModelError, WaveError) as failure:
        print(f"cannot run the model bench: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
