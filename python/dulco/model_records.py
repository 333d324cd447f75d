"""Long records of the column from its model."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .model import ELECTRON, ColumnParameters, ModelError
from .waves import WaveError

LINEARITY_POINTS = 144
HOLD_CAPACITANCES = (0.5e-12, 1e-12, 1.5e-12, 2e-12, 3e-12, 4e-12, 6e-12, 8e-12)
OFFSET_COLUMNS = 10000
OFFSET_SEED = 1
# Count the columns whose residual alone passes the specification's 1.5 mV, which bounds the sigma
RESIDUAL_LIMIT = 1.5e-3


def linearity(parameters):
    """Model transfer over the whole charge span of its pixel run, and its linear range and error."""
    charges = np.linspace(parameters.fd_signal.x[0], parameters.fd_signal.x[-1], LINEARITY_POINTS)
    outputs = [model.output(parameters, charge) for charge in charges]
    lines = [f"{'charge_fC':>10} {'output_mV':>10}"]
    lines += [f"{charge * 1e15:>10.4f} {output * 1e3:>10.3f}" for charge, output in zip(charges, outputs)]
    values = {"range_mv": measure.linear_range(charges, outputs) * 1e3,
              "error_pct": measure.linearity_error(charges, outputs),
              "span_mv": (outputs[-1] - outputs[0]) * 1e3, "charge_span_fc": charges[-1] * 1e15}

    # Mark a range that runs to the last charge of the pixel run, which only bounds the true range from below
    values["range_is_lower_bound"] = int(values["range_mv"] >= 0.99 * values["span_mv"])
    return lines, values


def noise_against_hold(parameters):
    """Readout noise and its parts for each hold capacitance."""
    parts = list(model.noise_parts(parameters))
    lines = [f"{'hold_pF':>8} {'readout_uV':>11} " + " ".join(f"{part + '_uV':>18}" for part in parts)]
    for capacitance in HOLD_CAPACITANCES:
        found = model.noise_parts(parameters, capacitance)
        lines.append(f"{capacitance * 1e12:>8.2f} {model.readout_noise(parameters, capacitance) * 1e6:>11.1f} "
                     + " ".join(f"{found[part][0] * 1e6:>18.1f}" for part in parts))
    return lines, {"readout_uv": model.readout_noise(parameters) * 1e6}


def offsets(parameters):
    """Residual and raw A1 offsets of many columns, drawn with a fixed seed."""
    residual, raw = model.column_offsets(parameters, OFFSET_COLUMNS, OFFSET_SEED)
    values = {"columns": OFFSET_COLUMNS, "residual_sigma_mv": np.std(residual) * 1e3, "residual_worst_mv": np.max(np.abs(residual)) * 1e3,
              "columns_over_1_5_mv": int(np.sum(np.abs(residual) > RESIDUAL_LIMIT)),
              "raw_sigma_mv": np.std(raw) * 1e3, "raw_worst_mv": np.max(np.abs(raw)) * 1e3}
    edges = np.linspace(-4, 4, 17) * model.residual_sigma(parameters)
    counts, _ = np.histogram(residual, bins=edges)
    lines = [f"{'residual_from_mV':>16} {'to_mV':>8} {'columns':>8}"]
    lines += [f"{low * 1e3:>16.4f} {high * 1e3:>8.4f} {count:>8d}" for low, high, count in zip(edges, edges[1:], counts)]
    return lines, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's long records for one corner.")
    parser.add_argument("parameters", type=Path, help="parameters.json of a model bench run")
    parser.add_argument("folder", type=Path, help="folder for the record files")
    args = parser.parse_args(argv)
    try:
        parameters = ColumnParameters.from_dict(json.loads(args.parameters.read_text()))
    except (OSError, ValueError) as error:
        print(f"cannot read the model parameters: {error}", file=sys.stderr)
        return 1
    print(f"model records at {parameters.corner} from {args.parameters}", flush=True)
    print(f"model gain {model.conversion_gain(parameters, parameters.fd_signal.x) * ELECTRON * 1e6:.4f} uV/e- over the pixel run's charges")

    # Write each record and print its figures, and go on past a failed one
    args.folder.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, record in (("linearity", linearity), ("noise", noise_against_hold), ("offset", offsets)):
        try:
            lines, values = record(parameters)
        except (ModelError, WaveError, measure.MeasureFailed) as failure:
            print(f"{name} record failed: {failure}")
            failed += 1
            continue
        (args.folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        print(f"{name} record in {args.folder / (name + '.txt')}")
        for figure, value in values.items():
            print(f"  {figure} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
