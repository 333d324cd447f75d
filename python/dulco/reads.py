"""Column reads found in a transient run of the whole column."""

import dataclasses

import numpy as np

from .measure import MeasureFailed

ROWS = 16

# Edges of one clock may cross half the supply a little apart
EDGE = 5e-9

# Read a hold node 20 ns after its sampling edge, once its switch is off and before the next switch moves
HOLD_DELAY = 20e-9

# Read these nodes at both strobes where the run has them
STROBED = ("bus_s", "bus_r", "hold_s", "hold_r")


@dataclasses.dataclass
class Read:
    """One row read: its samples, its strobed outputs and the photo-charge delivered since the row's previous reset."""

    row: int
    sel_rise: float
    sel_fall: float
    shs: tuple
    shr: tuple
    own_reset: tuple
    a1_time: float
    a2_time: float
    a1: float
    a2: float
    fast: bool
    reset_before: float = None
    charge: float = None
    hold_s: float = None
    hold_r: float = None
    pd_s: float = None
    pd_r: float = None
    col: float = None
    strobed: dict = dataclasses.field(default_factory=dict)

    @property
    def output(self):
        return self.a1 - self.a2

    @property
    def valid(self):
        """Only a row that the sequencer has reset before its signal sample is a frame read."""
        return self.reset_before is not None

    @property
    def mode(self):
        return "fast" if self.fast else "low-power"

    def where(self):
        return f"row {self.row} read at {self.a1_time * 1e6:.4f} us"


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


def _line_pulses(waves, prefix, level):
    """(rise, fall, row) of every pulse on the lines prefix0 to prefix15, in time order."""
    return sorted((rise, fall, k) for k in range(ROWS) for rise, fall in waves.pulses(f"{prefix}{k}", level))


def _selects(waves, level):
    """(rise, fall, row) of every sel pulse in time order, with fall None for a pulse cut by the end of the run."""
    found = []
    for k in range(ROWS):
        falls = waves.crossings(f"sel{k}", level, "fall")
        for rise in waves.crossings(f"sel{k}", level, "rise"):
            later = [fall for fall in falls if fall > rise]
            found.append((rise, later[0] if later else None, k))
    return sorted(found)


def _inside(times, start, end):
    return [time for time in times if start <= time < end]


def _read_row(waves, level, select, end, pieces):
    """The read of one sel pulse, or a text saying which part is missing or out of order.

    The row's window runs from its sel rise to the next sel rise, both taken a little early, since shs rises
    on the same clock edge as sel."""
    rise, fall, row = select
    shs, shr, resets, firsts, seconds = pieces
    if fall is None:
        return "no sel fall"

    # Take the row's samples, its own reset and its strobes before the next sel
    start, end = rise - EDGE, end - EDGE
    signal = [pulse for pulse in shs if start <= pulse[0] < end]
    reset = [pulse for pulse in shr if start <= pulse[0] < end]
    own = [pulse for pulse in resets if start <= pulse[0] < end]
    if len(signal) != 1 or len(reset) != 1:
        return f"{len(signal)} shs and {len(reset)} shr pulses"
    signal, reset = signal[0], reset[0]
    if [pulse[2] for pulse in own] != [row]:
        return f"rst pulses of rows {[pulse[2] for pulse in own]} instead of its own alone"
    own = own[0][:2]
    if not (signal[1] + HOLD_DELAY < own[0] and own[1] < reset[0]):
        return "its rst pulse outside the gap between its samples"

    # Find one A1 and then one A2, both after the reset sample
    a1_times, a2_times = _inside(firsts, start, end), _inside(seconds, start, end)
    if len(a1_times) != 1 or len(a2_times) != 1:
        return f"{len(a1_times)} a1_strobe and {len(a2_times)} a2_strobe falls"
    a1_time, a2_time = a1_times[0], a2_times[0]
    if not reset[1] + HOLD_DELAY < a1_time < a2_time:
        return "its strobes out of order with its reset sample"
    if not fall < a1_time:
        return "sel still high at its A1 strobe"

    # Sample the outputs at the strobes' falling edges, with no lead time
    read = Read(row, rise, fall, signal, reset, own, a1_time, a2_time,
                waves.at("bus_r", a1_time) - waves.at("bus_s", a1_time),
                waves.at("bus_r", a2_time) - waves.at("bus_s", a2_time),
                waves.at("fast_row", (signal[0] + signal[1]) / 2) > level)
    for name in STROBED:
        if name in waves.columns:
            read.strobed[name] = (waves.at(name, a1_time), waves.at(name, a2_time))

    # Take each hold node after its switch opens, and the floating diffusion at the sampling instant
    if "hold_s" in waves.columns:
        read.hold_s = waves.at("hold_s", signal[1] + HOLD_DELAY)
    if "hold_r" in waves.columns:
        read.hold_r = waves.at("hold_r", reset[1] + HOLD_DELAY)
    if f"pd{row}" in waves.columns:
        read.pd_s, read.pd_r = waves.at(f"pd{row}", signal[1]), waves.at(f"pd{row}", reset[1])
    if "col" in waves.columns:
        read.col = waves.at("col", signal[1])
    return read


def find_reads(waves, vdd):
    """Every read in the run, in time order.

    A read belongs to one sel pulse and must hold, before the next sel rises, one shs pulse, the row's own rst
    pulse, one shr pulse, then one a1_strobe fall and one a2_strobe fall. A row that breaks this order fails the
    run, because its outputs could be taken from another row. Only a row cut by the end of the run is left out.
    Needs shs, shr, a1_strobe, a2_strobe, bus_s, bus_r, fast_row, sel0 to sel15 and rst0 to rst15. Where the run
    holds each pixel's photocurrent, a read gets the charge delivered since its row's previous reset. The hold
    nodes, the floating diffusions pd0 to pd15 and col are sampled where present."""
    level = vdd / 2
    add_codes(waves, vdd)
    selects = _selects(waves, level)
    resets = _line_pulses(waves, "rst", level)
    pieces = (waves.pulses("shs", level), waves.pulses("shr", level), resets,
              waves.crossings("a1_strobe", level, "fall"), waves.crossings("a2_strobe", level, "fall"))

    found = []
    for index, select in enumerate(selects):
        last = index + 1 == len(selects)
        end = waves.time[-1] + EDGE if last else selects[index + 1][0]
        read = _read_row(waves, level, select, end, pieces)
        if isinstance(read, str):
            if last:
                print(f"the run ends inside the read of row {select[2]} from {select[0] * 1e6:.4f} us, which is left out")
                continue
            raise MeasureFailed(f"row {select[2]} selected at {select[0] * 1e6:.4f} us has {read} before the next sel")

        # Count the charge since the row's previous reset
        before = [pulse[1] for pulse in resets if pulse[2] == read.row and pulse[1] < read.shs[0]]
        if before:
            read.reset_before = before[-1]
            if f"q{read.row}" in waves.columns:
                read.charge = waves.at(f"q{read.row}", read.shs[1]) - waves.at(f"q{read.row}", before[-1])
        found.append(read)
    if not found:
        raise MeasureFailed("the run holds no complete read")
    return found


def whole_frame(group, what, rows=ROWS):
    """Check that reads run through rows 0 to rows - 1 in order."""
    if [read.row for read in group] != list(range(rows)):
        start = f" from {group[0].a1_time * 1e6:.4f} us" if group else ""
        raise MeasureFailed(f"the {what} reads{start} do not run through rows 0 to {rows - 1} in order")
    return group


def frames(reads, wanted, rows=ROWS):
    """Valid reads in whole frames of rows 0 to rows - 1 in order. A run that holds another number of frames has failed."""
    valid = [read for read in reads if read.valid]
    groups = [valid[index:index + rows] for index in range(0, len(valid), rows)]
    for group in groups:
        whole_frame(group, "valid", rows)
    if len(groups) != wanted:
        raise MeasureFailed(f"expected {wanted} frames of valid reads, found {len(groups)}")
    return groups
