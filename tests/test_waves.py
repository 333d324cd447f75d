"""Reading wrdata files and finding edges."""

from pathlib import Path

import numpy as np
import pytest

from dulco.waves import WaveError, Waves

CASES = Path(__file__).parent / "cases"


def test_reads_a_small_file():
    print("reading a four-point case file")
    waves = Waves.read(CASES / "waves_small.txt")
    assert list(waves.time) == pytest.approx([0.0, 1e-9, 2e-9, 3e-9])
    assert waves.at("clk", 1.5e-9) == pytest.approx(0.9)
    assert waves.at("CLK", 0.5e-9) == pytest.approx(0.0)


def test_rising_and_falling_edges_are_not_swapped():
    print("finding rising and falling edges of the small case")
    waves = Waves.read(CASES / "waves_small.txt")
    assert waves.crossings("clk", 0.9, "rise") == pytest.approx([1.5e-9])
    assert waves.crossings("clk", 0.9, "fall") == []
    assert waves.crossings("data", 0.5, "fall") == pytest.approx([2.5e-9])
    assert waves.crossings("data", 0.5, "rise") == []


def test_pulses_pair_edges():
    print("pairing the edges of three pulses")
    time = np.arange(10.0)
    waves = Waves(time, {"s": [0, 1, 1, 0, 0, 1, 0, 0, 1, 1]})
    assert [time for pulse in waves.pulses("s", 0.5) for time in pulse] == pytest.approx([0.5, 2.5, 4.5, 5.5])


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "short_row.txt", "no_time.txt", "header_only.txt"])
def test_refuses_bad_files(name):
    print(f"reading the broken case {name}")
    with pytest.raises(WaveError):
        Waves.read(CASES / name)


def test_refuses_unknown_vector_and_time_outside():
    print("asking for a missing vector and a time outside the run")
    waves = Waves.read(CASES / "waves_small.txt")
    with pytest.raises(WaveError):
        waves["bus"]
    with pytest.raises(WaveError):
        waves.at("clk", 1.0)


def test_refuses_time_running_backwards():
    print("giving a time axis that runs backwards")
    with pytest.raises(WaveError):
        Waves([0.0, 2.0, 1.0], {"a": [0, 0, 0]})


def test_drops_the_copy_of_time_that_wrdata_all_writes(tmp_path):
    print("reading a file with a second time column")
    (tmp_path / "all.txt").write_text("time a time\n0 1 0\n1 2 1\n")
    assert list(Waves.read(tmp_path / "all.txt").columns) == ["a"]
    (tmp_path / "bad.txt").write_text("time a time\n0 1 0\n1 2 5\n")
    with pytest.raises(WaveError):
        Waves.read(tmp_path / "bad.txt")
