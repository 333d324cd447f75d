"""Core bench figures from ideal runs with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from dulco import post
from dulco.measure import MeasureFailed
from dulco.waves import Waves
from synthetic import write

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 5e-9
CLOCK = 10
ROW = 39
LEAD = 2

# Set the ideal column and bus levels
COLUMN = 0.55
BUS = 1.2

# Let the bus difference reach A1 over the A1 strobe's clock from this far above it, so an early read is off
APPROACH = 3e-3

# Reads of the four rows in volts (A1, A2), the last two within 0.5 uV of each other
READS = [(-0.5e-3, 0.0), (0.95e-3, 0.2e-3), (0.9004e-3, 0.2e-3), (0.9e-3, 0.2e-3)]

# Steps of each control pulse in a row, after the sequencer's fast row
PULSES = {"sel": (0, 29), "shs": (0, 11), "shr": (17, 28), "cb": (34, 35), "a1_strobe": (32, 33), "a2_strobe": (36, 37)}
COLSEL_LOW = (29, 38)


def index(row, step):
    """Grid index of a clock edge of one row."""
    return (LEAD + row * ROW + step) * CLOCK


def pulse(line, start, end, high=VDD, low=0.0):
    """Move a line to high between two grid indices, at the half level on both edge points."""
    line[start + 1:end] = high
    line[start] = line[end] = (high + low) / 2


def core_run(reads=READS, column=COLUMN, bus=BUS):
    """Waves of an ideal core bench: four fast rows with the given (A1, A2) each, on a 5 ns grid.

    bus_s stays at bus, and bus_r - bus_s reaches A1 at the A1 strobe's falling edge and A2 at the A2 strobe's."""
    count = index(len(reads), 0) + 2 * CLOCK
    time = np.arange(count) * STEP
    columns = {name: np.zeros(count) for name in PULSES}
    columns["colsel_n"] = np.full(count, VDD)
    columns["col"] = np.full(count, column)
    columns["bus_s"] = np.full(count, bus)
    difference = np.zeros(count)

    # Draw the control lines of each row
    for row, (a1, a2) in enumerate(reads):
        for name, (start, end) in PULSES.items():
            pulse(columns[name], index(row, start), index(row, end))
        pulse(columns["colsel_n"], index(row, COLSEL_LOW[0]), index(row, COLSEL_LOW[1]), high=0.0, low=VDD)

        # Approach A1 over the strobe's clock, hold it to the crowbar, then move to A2 by the A2 strobe's fall
        points = [index(row, step) for step in (29, 32, 33, 34, 37, ROW)]
        levels = [a1 + APPROACH, a1 + APPROACH, a1, a1, a2, a2]
        inside = np.arange(points[0], points[-1])
        difference[inside] = np.interp(inside, points, levels)
    columns["bus_r"] = bus + difference
    return Waves(time, columns, "synthetic core")


def measure(folder, waves):
    write(waves, folder / "waves.txt")
    return post.core(folder, VDD)


def printed(folder, capsys):
    """Exit code and printed figures of the core post on the folder."""
    code = post.main(["core", str(folder), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    print(out)
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


# Known answers

def test_core_takes_the_last_read_at_the_falling_strobe_edges(tmp_path):
    print("measuring four ideal core reads whose bus still moves at each strobe's rise")
    values = measure(tmp_path, core_run())
    assert values["residual_mv"] == pytest.approx(0.7, abs=1e-6)
    assert values["raw_a1_mv"] == pytest.approx(0.9, abs=1e-6)
    assert values["a2_mv"] == pytest.approx(0.2, abs=1e-6)
    assert values["read_change_mv"] == pytest.approx(-0.0004, abs=1e-6)
    assert values["column_v"] == pytest.approx(COLUMN, abs=1e-9)


@pytest.mark.parametrize("a1, a2", [(0.9e-3, 0.2e-3), (-0.3e-3, 0.6e-3), (2.4e-3, -1.1e-3)])
def test_core_residual_keeps_its_sign_and_scale(tmp_path, a1, a2):
    print(f"measuring a steady core read of A1 {a1 * 1e3:g} mV and A2 {a2 * 1e3:g} mV")
    values = measure(tmp_path, core_run(reads=READS[:2] + [(a1, a2)] * 2))
    assert values["residual_mv"] == pytest.approx((a1 - a2) * 1e3, abs=1e-6)
    assert values["raw_a1_mv"] == pytest.approx(a1 * 1e3, abs=1e-6)


def test_core_prints_its_figures(tmp_path, capsys):
    print("running the core post through its command line")
    write(core_run(), tmp_path / "waves.txt")
    code, values = printed(tmp_path, capsys)
    assert code == 0
    assert float(values["residual_mv"]) == pytest.approx(0.7, abs=1e-5)


# A read that is not steady

@pytest.mark.parametrize("third, met", [(0.93e-3, False), (0.87e-3, False), (0.915e-3, True), (0.885e-3, True)])
def test_core_needs_the_last_two_reads_to_agree(tmp_path, capsys, third, met):
    print(f"giving the third read an A1 of {third * 1e3:g} mV against 0.9 mV in the fourth")
    reads = READS[:2] + [(third, 0.2e-3), READS[3]]
    write(core_run(reads=reads), tmp_path / "waves.txt")
    code, values = printed(tmp_path, capsys)
    assert code == 0
    if met:
        assert float(values["residual_mv"]) == pytest.approx(0.7, abs=1e-5)
    else:
        assert values["residual_mv"] == "failed" and values["raw_a1_mv"] == "failed"


# A broken sequence

def add(waves, name, start, end):
    """Draw one more pulse on a line."""
    pulse(waves.columns[name], index(3, start), index(3, end))
    return waves


def clear(waves, name, start, end, level=0.0):
    """Hold a line at one level over a span of steps of the last row."""
    waves.columns[name][index(3, start) - 1:index(3, end) + 2] = level
    return waves


BROKEN = {
    "crowbar before A1": (lambda waves: add(waves, "cb", 30, 31), "closes the crowbar before"),
    "no crowbar": (lambda waves: clear(waves, "cb", 34, 35), "0 cb pulses"),
    "shs inside the read": (lambda waves: add(waves, "shs", 34, 35), "raises shs between"),
    "colsel_n high at A2": (lambda waves: clear(waves, "colsel_n", 35, 38, VDD), "colsel_n low"),
    "shr before shs": (lambda waves: add(clear(waves, "shs", 0, 11), "shs", 29, 30), "shr before shs"),
    "sample outside sel": (lambda waves: clear(waves, "sel", 0, 29), "0 sel pulses"),
    "missing A2 strobe": (lambda waves: clear(waves, "a2_strobe", 36, 37), "3 A2 strobe falls"),
    "three reads": (lambda waves: core_run(reads=READS[:3]), "3 A1 and 3 A2"),
}


@pytest.mark.parametrize("change", sorted(BROKEN))
def test_core_fails_on_a_broken_sequence(tmp_path, change):
    print(f"breaking the core sequence: {change}")
    draw, message = BROKEN[change]
    with pytest.raises(MeasureFailed, match=message):
        measure(tmp_path, draw(core_run()))


# A dead core

@pytest.mark.parametrize("column, bus, message", [(0.55, 1.7, "bus load"), (0.55, 0.6, "bus_s lies"), (0.1, 0.7, "column level is"),
                                                  (1.6, 1.6, "column level is")])
def test_core_fails_outside_the_working_windows(tmp_path, column, bus, message):
    print(f"measuring a core with the column at {column} V and the bus at {bus} V")
    with pytest.raises(MeasureFailed, match=message):
        measure(tmp_path, core_run(column=column, bus=bus))


# Missing and garbled input

def test_core_fails_without_or_with_a_garbled_waveform_file(tmp_path):
    print("giving the core post no waveform file, then a garbled one")
    assert post.main(["core", str(tmp_path), "--vdd", str(VDD)]) == 1
    shutil.copy(CASES / "garbled.txt", tmp_path / "waves.txt")
    assert post.main(["core", str(tmp_path), "--vdd", str(VDD)]) == 1


@pytest.mark.parametrize("vector", ["a1_strobe", "a2_strobe", "bus_r", "col", "sel", "cb", "colsel_n"])
def test_core_fails_without_a_vector(tmp_path, vector):
    print(f"removing {vector} from a core run")
    waves = core_run()
    del waves.columns[vector]
    write(waves, tmp_path / "waves.txt")
    assert post.main(["core", str(tmp_path), "--vdd", str(VDD)]) == 1
