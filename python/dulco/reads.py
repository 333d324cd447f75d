"""Column reads found in a transient run of the whole column."""

import dataclasses

import numpy as np

from .measure import MeasureFailed
from .waves import WaveError

ROWS = 16

# Row codes change on the sample grid, so their edges may trail a switch edge of the same clock by a grid step
GRID = 10e-9


@dataclasses.dataclass
class Read:
    """One row read: its samples, its strobed outputs and the photo-charge delivered since the row's previous reset."""

    row: int
    sel_rise: float
    shs: tuple
    shr: tuple
    a1_time: float
    a2_time: float
    a1: float
    a2: float
    fast: bool
    reset_before: float = None
    own_reset: float = None
    charge: float = None
    hold_s: float = None
    hold_r: float = None
    col: float = None

    @property
    def output(self):
        return self.a1 - self.a2

    @property
    def valid(self):
        """Only a row that the sequencer has reset before is a frame read."""
        return self.reset_before is not None


def _row_at(waves, name, time):
    code = round(waves.at(name, time))
    if not 1 <= code <= ROWS:
        raise MeasureFailed(f"no single row drives {name} at {time * 1e6:.4f} us (code {code})")
    return code - 1


def _last_before(pulses, time):
    earlier = [pulse for pulse in pulses if pulse[1] < time]
    return earlier[-1] if earlier else None


def add_codes(waves, vdd):
    """Code the selected and the reset row as k + 1 in the columns row and reset, and each pixel's delivered charge as q0 to q15.

    The codes come from sel0 to sel15 and rst0 to rst15. The charge is the running integral of the photocurrent @ipdK[current]."""
    for code, prefix in (("row", "sel"), ("reset", "rst")):
        if code not in waves.columns:
            lines = [waves[f"{prefix}{k}"] > vdd / 2 for k in range(ROWS)]
            waves.columns[code] = sum((k + 1) * line for k, line in enumerate(lines)).astype(float)
            if np.any(sum(line.astype(int) for line in lines) > 1):
                raise MeasureFailed(f"two {prefix} lines are high at once")
    for k in range(ROWS):
        source = f"@ipd{k}[current]"
        if f"q{k}" not in waves.columns and source in waves.columns:
            current = waves.columns[source]
            steps = np.diff(waves.time) * (current[1:] + current[:-1]) / 2
            waves.columns[f"q{k}"] = np.concatenate(([0.0], np.cumsum(steps)))


def find_reads(waves, vdd, settle=20e-9, lead=5e-9):
    """Every complete read in the run, in time order.

    Needs shs, shr, a1_strobe, a2_strobe, bus_s, bus_r, fast_row and the rows' lines (see add_codes).
    Where the run holds each pixel's charge, a read gets the charge delivered since its row's previous reset.
    hold_s, hold_r and col are sampled where present."""
    level = vdd / 2
    add_codes(waves, vdd)
    shs, shr = waves.pulses("shs", level), waves.pulses("shr", level)
    selects, resets = waves.pulses("row", 0.5), waves.pulses("reset", 0.5)
    reset_rows = [(_row_at(waves, "reset", (rise + fall) / 2), rise, fall) for rise, fall in resets]
    seconds = waves.crossings("a2_strobe", level, "fall")

    found = []
    for a1_time in waves.crossings("a1_strobe", level, "fall"):
        # Pair the strobes and samples
        later = [time for time in seconds if time > a1_time]
        signal, reset = _last_before(shs, a1_time), _last_before(shr, a1_time)
        select = _last_before([(rise, rise) for rise, _ in selects], a1_time)
        if not later or signal is None or reset is None or select is None:
            continue
        if not select[0] <= signal[0] + GRID and signal[0] < signal[1] < reset[0] < reset[1] < a1_time:
            raise MeasureFailed(f"the samples before the read at {a1_time * 1e6:.4f} us are out of order")
        row = _row_at(waves, "row", (signal[0] + signal[1]) / 2)
        if _row_at(waves, "row", (reset[0] + reset[1]) / 2) != row:
            raise MeasureFailed(f"the row changes between the samples of the read at {a1_time * 1e6:.4f} us")

        # Sample the outputs at the strobes
        a2_time = later[0]
        read = Read(row, select[0], signal, reset, a1_time, a2_time,
                    waves.at("bus_r", a1_time - lead) - waves.at("bus_s", a1_time - lead),
                    waves.at("bus_r", a2_time - lead) - waves.at("bus_s", a2_time - lead),
                    waves.at("fast_row", a1_time) > level)
        for name, time in (("hold_s", signal[1] + settle), ("hold_r", reset[1] + settle), ("col", signal[1])):
            if name in waves.columns:
                setattr(read, name, waves.at(name, time))

        # Count the charge since the previous reset
        own = [fall for code, rise, fall in reset_rows if code == row and signal[1] < rise and fall < reset[0]]
        before = [fall for code, rise, fall in reset_rows if code == row and fall < signal[0]]
        if len(own) != 1:
            raise MeasureFailed(f"row {row} read at {a1_time * 1e6:.4f} us has {len(own)} resets between its samples")
        read.own_reset = own[0]
        if before:
            read.reset_before = before[-1]
        if before and f"q{row}" in waves.columns:
            read.charge = waves.at(f"q{row}", signal[1]) - waves.at(f"q{row}", before[-1])
        found.append(read)
    if not found:
        raise MeasureFailed("the run holds no complete read")
    return found


def frames(reads, wanted):
    """Valid reads in whole frames, rows 0 to 15 in order. A run that holds another number of frames has failed."""
    valid = [read for read in reads if read.valid]
    groups = [valid[index:index + ROWS] for index in range(0, len(valid), ROWS)]
    for group in groups:
        if [read.row for read in group] != list(range(ROWS)):
            raise MeasureFailed(f"the valid reads from {group[0].a1_time * 1e6:.4f} us do not run through rows 0 to 15 in order")
    if len(groups) != wanted:
        raise MeasureFailed(f"expected {wanted} frames of valid reads, found {len(groups)}")
    return groups
