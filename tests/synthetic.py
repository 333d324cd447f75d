"""Ideal column runs with known answers, for the measurement tests."""

import dataclasses

import numpy as np

from dulco.waves import Waves

STEP = 10e-9
UNIT = 50e-9
VDD = 1.8


@dataclasses.dataclass
class Row:
    row: int
    fast: bool = True
    charge: float = 0.0
    a1: float = 0.0
    a2: float = 0.0
    hold_s: float = 0.6
    hold_r: float = 0.7
    col: float = 0.55
    paused: bool = False
    analog: float = 0.0
    bias: float = 0.0


def run(rows, lead=10):
    """Waves of an ideal sequencer running the given rows, one after another from lead clocks on."""
    slots = []
    time = lead * UNIT
    for row in rows:
        stretch = 1 if row.fast else 8
        hold = 10 if row.paused else 1
        phase = {}
        start = time
        phase["sel"] = (start, None)
        phase["shs"] = (start, start + 11 * stretch * UNIT * hold)
        reset_start = phase["shs"][1] + stretch * UNIT
        phase["rst"] = (reset_start, reset_start + 4 * UNIT)
        shr_start = phase["rst"][1] + stretch * UNIT
        phase["shr"] = (shr_start, shr_start + 11 * stretch * UNIT * hold)
        sel_end = phase["shr"][1] + stretch * UNIT
        phase["sel"] = (start, sel_end)
        read = [sel_end + k * stretch * UNIT for k in range(10)]
        phase["a1_strobe"] = (read[3], read[4])
        phase["a2_strobe"] = (read[7], read[8])
        phase["end"] = read[9]
        slots.append((row, phase))
        time = read[9]
    end = time + lead * UNIT
    grid = np.arange(0, end + STEP / 2, STEP)
    columns = {name: np.zeros_like(grid) for name in
               ["row", "reset", "shs", "shr", "a1_strobe", "a2_strobe", "bus_s", "bus_r", "fast_row", "hold_s", "hold_r", "col", "i_analog", "i_bias"]}
    columns |= {f"q{k}": np.zeros_like(grid) for k in range(16)}

    def high(start, stop):
        return (grid >= start) & (grid < stop)

    # Find where each read's charge is delivered: in the read phase of the row's previous read, after its reset
    landing, last = {}, {}
    for index, (row, phase) in enumerate(slots):
        if row.row in last:
            landing[last[row.row]] = row.charge
        last[row.row] = index

    # Draw each row
    for index, (row, phase) in enumerate(slots):
        whole = high(phase["sel"][0], phase["end"])
        columns["row"][high(*phase["sel"])] = row.row + 1
        columns["reset"][high(*phase["rst"])] = row.row + 1
        for name in ("shs", "shr", "a1_strobe", "a2_strobe"):
            columns[name][high(*phase[name])] = VDD
        # Change the mode one clock before sel rises, as the sequencer does between rows
        columns["fast_row"][grid >= phase["sel"][0] - UNIT] = VDD if row.fast else 0.0
        columns["hold_s"][whole], columns["hold_r"][whole], columns["col"][whole] = row.hold_s, row.hold_r, row.col
        columns["i_analog"][whole], columns["i_bias"][whole] = row.analog, row.bias

        # Settle the bus halfway through each strobe, so a sample at the rising edge reads 50 mV off
        middle_a1 = sum(phase["a1_strobe"]) / 2
        middle_a2 = sum(phase["a2_strobe"]) / 2
        columns["bus_s"][whole] = 1.0
        columns["bus_r"][whole] = 1.0 + row.a1 + 0.05
        columns["bus_r"][high(middle_a1, phase["a2_strobe"][0])] = 1.0 + row.a1
        columns["bus_r"][high(phase["a2_strobe"][0] - UNIT, middle_a2)] = 1.0 + row.a2 + 0.05
        columns["bus_r"][high(middle_a2, phase["end"])] = 1.0 + row.a2

        # Deliver the charge of the row's next read
        columns[f"q{row.row}"][grid >= phase["a1_strobe"][0]] += landing.get(index, 0.0)
    return Waves(grid, columns, "synthetic")


def raw(waves, vdd=VDD):
    """The same run as the sequencer and the bench give it: one line for each row, and photocurrents in place of charges."""
    columns = {name: values for name, values in waves.columns.items() if name not in ("row", "reset") and not name.startswith("q")}
    for k in range(16):
        columns[f"sel{k}"] = np.where(np.round(waves.columns["row"]) == k + 1, vdd, 0.0)
        columns[f"rst{k}"] = np.where(np.round(waves.columns["reset"]) == k + 1, vdd, 0.0)
        charge = waves.columns[f"q{k}"]
        current = np.zeros_like(charge)
        # Spread each charge step over the sample before it
        steps = np.nonzero(np.diff(charge))[0]
        current[steps] = np.diff(charge)[steps] / STEP / 2
        current[steps + 1] = np.diff(charge)[steps] / STEP / 2
        columns[f"@ipd{k}[current]"] = current
    return Waves(waves.time, columns, "synthetic raw")


def write(waves, path):
    names = list(waves.columns)
    table = np.column_stack([waves.time] + [waves.columns[name] for name in names])
    header = " ".join(["time", *names])
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
