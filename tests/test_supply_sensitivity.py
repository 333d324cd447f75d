"""Supply sensitivity from ideal runs with known answers."""

import numpy as np
import pytest

import synthetic
from dulco import post
from dulco.measure import MeasureFailed
from dulco.waves import WaveError

STEP_SIZE = 10e-3
BASE = 0.4e-3

# Stepped read and change of A1 - A2 of each supply, all different so that a swap shows
CHANGES = {"analog": (4, -0.64e-3), "reset": (7, 7.76e-3), "logic": (10, 0.15e-3), "bias": (13, -0.022e-3)}
VECTORS = {"analog": "supply_analog", "reset": "supply_reset", "logic": "supply_logic", "bias": "supply_bias"}


def sensitivity_run(changes=CHANGES, size=STEP_SIZE, drift=0.0, inside_sample=None, skip=None):
    """Waves of row 0 read alone in fast mode, with each supply stepped before its stepped read's signal sample.

    Every read gives BASE plus drift per read, and a stepped read adds its supply's change. The step named in
    inside_sample falls inside that read's signal sample instead, and the supply named in skip never steps."""
    stepped = {read: change for read, change in changes.values()}
    reads = max(stepped) + 2
    rows = [synthetic.Row(0, a1=BASE + drift * number + stepped.get(number, 0.0)) for number in range(reads)]
    waves = synthetic.run(rows)

    # Find each read's slot on the grid, as synthetic.run lays them out
    slots, start = [], 10 * synthetic.CLOCK
    for row in rows:
        phase = synthetic.phases(row, start)
        slots.append(phase)
        start = phase["read"][10]

    # Step each supply after the colsel_n rise of the read before its stepped read
    for name, (read, _) in changes.items():
        line = np.full(waves.time.size, synthetic.VDD)
        if name != skip:
            at = slots[read]["shs"][0] + 2 if name == inside_sample else slots[read - 1]["read"][9] + 1
            line[at + 1:] = synthetic.VDD + size
            line[at] = synthetic.VDD + size / 2
        waves.columns[VECTORS[name]] = line
    return waves


def measure(tmp_path, waves):
    synthetic.write(waves, tmp_path / "waves.txt")
    return post.supply(tmp_path, synthetic.VDD)


def test_supply_gives_each_sensitivity(tmp_path):
    print("measuring an ideal run with four known steps")
    values = measure(tmp_path, sensitivity_run())
    for name, (_, change) in CHANGES.items():
        assert values[f"{name}_signed_v_per_v"] == pytest.approx(change / STEP_SIZE, rel=1e-6)
        assert values[f"{name}_v_per_v"] == pytest.approx(abs(change) / STEP_SIZE, rel=1e-6)
        assert values[f"{name}_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_supply_divides_by_the_step_it_finds(tmp_path):
    print("measuring the same changes with steps twice as large and of the other sign")
    values = measure(tmp_path, sensitivity_run(size=-2 * STEP_SIZE))
    for name, (_, change) in CHANGES.items():
        assert values[f"{name}_signed_v_per_v"] == pytest.approx(-change / (2 * STEP_SIZE), rel=1e-6)


def test_supply_compares_with_the_read_before(tmp_path):
    print("measuring a run whose reads drift by 5 uV each")
    values = measure(tmp_path, sensitivity_run(drift=5e-6))
    assert values["logic_signed_v_per_v"] == pytest.approx((0.15e-3 + 5e-6) / STEP_SIZE, rel=1e-6)
    assert values["logic_drift_mv"] == pytest.approx(5e-3, rel=1e-6)


def test_supply_refuses_a_step_inside_a_sample(tmp_path):
    print("measuring a run whose logic step falls inside a signal sample")
    with pytest.raises(MeasureFailed, match="logic step"):
        measure(tmp_path, sensitivity_run(inside_sample="logic"))


def test_supply_refuses_a_supply_that_never_steps(tmp_path):
    print("measuring a run whose bias supply never steps")
    with pytest.raises(MeasureFailed, match="supply_bias never steps"):
        measure(tmp_path, sensitivity_run(skip="bias"))


def test_supply_refuses_two_steps_without_steady_reads(tmp_path):
    print("measuring a run whose reset step follows the analog step at once")
    changes = dict(CHANGES, reset=(5, 7.76e-3))
    with pytest.raises(MeasureFailed, match="reset step"):
        measure(tmp_path, sensitivity_run(changes=changes))


def test_supply_refuses_a_missing_vector(tmp_path):
    print("measuring a run without its logic supply")
    waves = sensitivity_run()
    del waves.columns["supply_logic"]
    with pytest.raises(WaveError, match="supply_logic"):
        measure(tmp_path, waves)


def test_supply_refuses_a_missing_file(tmp_path):
    print("measuring a folder without waves")
    with pytest.raises(WaveError):
        post.supply(tmp_path, synthetic.VDD)
