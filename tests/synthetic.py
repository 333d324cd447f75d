"""Ideal column runs with known answers, for the measurement tests."""

import dataclasses

import numpy as np

from dulco.waves import Waves

STEP = 25e-9
CLOCK = 2
VDD = 1.8
ROWS = 16

# Set the ideal pixel and column
PD_START = 0.3
PD_RESET = 1.2
FD_CAP = 13e-15
FD_GAIN = 0.8
BUS = 1.3

# Let the bus reach its level over the strobe's clock from this far above it
BUS_STEP = 0.05

# Let a hold node settle with a time constant of a fifth of the normal sample phase
SETTLE_SHARE = 5

# Lines that the sequencer drives, besides sel0 to sel15 and rst0 to rst15
STROBES = ("shs", "shr", "a1_strobe", "a2_strobe")
CURRENTS = ("i_analog", "i_bias", "i_load")


@dataclasses.dataclass
class Row:
    """One row of the run. Errors and tails are in volts at the sampling instant of a normal phase, and idle
    is a count of clocks that the row waits after its read before the next row starts."""

    row: int
    fast: bool = True
    charge: float = 0.0
    a1: float = 0.0
    a2: float = 0.0
    a1_tail: float = 0.0
    a2_tail: float = 0.0
    bus: float = BUS
    hold_s: float = 0.6
    hold_r: float = 0.7
    error_s: float = 0.0
    error_r: float = 0.0
    open_drift: float = 0.0
    col: float = 0.55
    paused: bool = False
    glitch: bool = False
    drop_a2: bool = False
    analog: float = 0.0
    bias: float = 0.0
    load: float = 0.0
    idle: int = 0


def phases(row, start):
    """Grid indices of the phases of one row, from its sel rise, after the contract's phase table."""
    stretch = 1 if row.fast else 8
    sample = 11 * stretch * (10 if row.paused else 1) * CLOCK
    gap = stretch * CLOCK
    shs = (start, start + sample)
    rst = (shs[1] + gap, shs[1] + gap + 4 * CLOCK)
    shr = (rst[1] + gap, rst[1] + gap + sample)
    read = [shr[1] + gap + step * CLOCK for step in range(11)]
    return {"sel": (shs[0], shr[1]), "shs": shs, "rst": rst, "shr": shr, "read": read,
            "a1_strobe": (read[3], read[4]), "a2_strobe": (read[7], read[8])}


def _pulse(line, start, end, high=VDD):
    """Raise a line between two grid indices, at half level on both edge points, so it crosses half level there."""
    line[start + 1:end] = high
    line[start] = line[end] = high / 2


def run(rows, lead=10, dark=0.0):
    """Waves of an ideal sequencer running the given rows, one after another from lead clocks on.

    dark is the fall of every floating diffusion in V/s after its reset. Each read's charge is delivered in the
    read of the same row before it, so no photocurrent flows while the row samples."""
    slots, start = [], lead * CLOCK
    for row in rows:
        phase = phases(row, start)
        slots.append((row, phase))
        start = phase["read"][10] + row.idle * CLOCK
    count = start + lead * CLOCK + 1
    time = np.arange(count) * STEP
    columns = {name: np.zeros(count) for name in STROBES + CURRENTS + ("fast_row", "bus_s", "bus_r", "col", "vbp")}
    columns["colsel_n"] = np.full(count, VDD)
    for k in range(ROWS):
        columns |= {f"sel{k}": np.zeros(count), f"rst{k}": np.zeros(count), f"@ipd{k}[current]": np.zeros(count)}
    columns["vbp"][:] = 1.1

    # Draw the sequencer lines
    for index, (row, phase) in enumerate(slots):
        _pulse(columns[f"sel{row.row}"], *phase["sel"])
        _pulse(columns[f"rst{row.row}"], *phase["rst"])
        for name in STROBES:
            if not (name == "a2_strobe" and row.drop_a2):
                _pulse(columns[name], *phase[name])

        # Select the column from read step 0 up to the last clock of the row
        read = phase["read"]
        columns["colsel_n"][read[0] + 1:read[9]] = 0.0
        columns["colsel_n"][[read[0], read[9]]] = VDD / 2

        # Change the mode at the last clock of the row before, as the sequencer does
        change = phase["sel"][0] - CLOCK if index else 0
        columns["fast_row"][change:] = VDD if row.fast else 0.0
        if index and slots[index - 1][0].fast != row.fast:
            columns["fast_row"][change] = VDD / 2

        # Flip the mode for one clock inside the reset sample where asked
        if row.glitch:
            middle = (phase["shr"][0] + phase["shr"][1]) // 2
            columns["fast_row"][middle + 1:middle + CLOCK] = 0.0 if row.fast else VDD
            columns["fast_row"][[middle, middle + CLOCK]] = VDD / 2

        whole = slice(phase["sel"][0], phase["read"][10])
        columns["col"][whole] = row.col
        for name, value in zip(CURRENTS, (row.analog, row.bias, row.load)):
            columns[name][whole] = value

    # Deliver each read's charge in the first two read clocks of the row's read before it
    previous = {}
    for row, phase in slots:
        if row.row in previous:
            start = previous[row.row]["read"][0]
            columns[f"@ipd{row.row}[current]"][start + 1:start + 2 * CLOCK] = row.charge / ((2 * CLOCK - 1) * STEP)
        previous[row.row] = phase

    # Draw each floating diffusion: reset level, dark current and delivered charge
    pd = {}
    for k in range(ROWS):
        current = columns[f"@ipd{k}[current]"]
        charge = np.concatenate(([0.0], np.cumsum(STEP * (current[1:] + current[:-1]) / 2)))
        level = np.full(count, PD_START) - charge / FD_CAP
        for row, phase in slots:
            if row.row == k:
                begin, end = phase["rst"]
                level[begin:end + 1] = PD_RESET
                after = np.arange(end + 1, count)
                level[after] = PD_RESET - dark * (after - end) * STEP - (charge[after] - charge[end]) / FD_CAP
        pd[k] = level
        columns[f"pd{k}"] = level

    # Draw the hold nodes: track the pixel through each sample phase, settling toward it, then hold
    for name, settled, error in (("hold_s", "hold_s", "error_s"), ("hold_r", "hold_r", "error_r")):
        line = columns[name] = np.full(count, 0.5)
        phase_name = "shs" if name == "hold_s" else "shr"
        for index, (row, phase) in enumerate(slots):
            begin, end = phase[phase_name]
            normal = 11 * (1 if row.fast else 8) * CLOCK
            steps = np.arange(begin, end + 1)
            tau = normal / SETTLE_SHARE
            line[begin:end + 1] = (FD_GAIN * (pd[row.row][steps] - PD_RESET) + getattr(row, settled)
                                   + getattr(row, error) * np.exp(-(steps - begin - normal) / tau)
                                   + row.open_drift * (steps - end) * STEP)
            following = slots[index + 1][1][phase_name][0] if index + 1 < len(slots) else count
            line[end + 1:following] = line[end]

    # Draw the bus: each level reached over its strobe's clock, plus a tail still moving at the falling edge
    for row, phase in slots:
        read = phase["read"]
        begin, end = phase["sel"][0], read[10]
        columns["bus_s"][begin:end] = row.bus
        points = [begin, read[3], read[4], read[5], read[5] + 1, read[7], read[8], read[9], end]
        levels = [row.a1 + row.a1_tail + BUS_STEP, row.a1 + row.a1_tail + BUS_STEP, row.a1 + row.a1_tail, row.a1,
                  row.a2 + row.a2_tail + BUS_STEP, row.a2 + row.a2_tail + BUS_STEP, row.a2 + row.a2_tail, row.a2, row.a2]
        columns["bus_r"][begin:end] = row.bus + np.interp(np.arange(begin, end), points, levels)
    return Waves(time, columns, "synthetic")


def write(waves, path):
    names = list(waves.columns)
    table = np.column_stack([waves.time] + [waves.columns[name] for name in names])
    header = " ".join(["time", *names])
    np.savetxt(path, table, header=header, comments="", fmt="%.10e")
