"""Measurement functions on signals with known answers."""

import math

import numpy as np
import pytest

from dulco import measure
from dulco.measure import MeasureFailed
from dulco.waves import WaveError

# A bow that is orthogonal to both a constant and a ramp, so the fit stays y = q exactly
CHARGES = [0.0, 1.0, 2.0, 3.0, 4.0]
BOW = [1.0, -0.5, -1.0, -0.5, 1.0]


def test_transfer_fit_gives_gain_and_worst_deviation():
    print("fitting a line with a known bow")
    fit = measure.transfer_fit(CHARGES, [q + 0.02 * e for q, e in zip(CHARGES, BOW)])
    assert fit.gain == pytest.approx(1.0)
    assert fit.offset == pytest.approx(0.0, abs=1e-12)
    assert fit.error_pct == pytest.approx(0.5)


def test_transfer_fit_scales_with_gain():
    print("fitting the bowed line at twice the gain")
    fit = measure.transfer_fit(CHARGES, [2 * q + 0.04 * e for q, e in zip(CHARGES, BOW)])
    assert fit.gain == pytest.approx(2.0)
    assert fit.error_pct == pytest.approx(0.5)


# A residual that is also orthogonal to a constant and a ramp, but moves both end points, so the output's peak to peak is not the fitted span
TILT = [2.0, -3.0, -1.0, 3.0, -1.0]


def test_transfer_fit_divides_by_the_fitted_span():
    print("fitting a line whose end points lie off it")
    fit = measure.transfer_fit(CHARGES, [q + 0.05 * e for q, e in zip(CHARGES, TILT)])
    assert fit.gain == pytest.approx(1.0)
    assert fit.error_pct == pytest.approx(3.75, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_fit_worst_in_either_order(order):
    print(f"fitting the bowed line in order {order}")
    outputs = [q + 0.02 * e for q, e in zip(CHARGES, BOW)]
    fit = measure.transfer_fit(CHARGES[::order], outputs[::order])
    assert fit.error_pct == pytest.approx(0.5)


def test_transfer_fit_refuses_falling_output():
    print("fitting a falling line")
    with pytest.raises(MeasureFailed, match="not positive"):
        measure.transfer_fit(CHARGES, [-q for q in CHARGES])


@pytest.mark.parametrize("charges, outputs", [([], []), ([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, math.nan], [0, 1, 2]),
                                              ([1, 1, 1], [0, 1, 2])])
def test_transfer_fit_refuses_bad_input(charges, outputs):
    print(f"fitting {charges} against {outputs}")
    with pytest.raises(WaveError):
        measure.transfer_fit(charges, outputs)


def saturating(knee=0.30, top=0.35, step=0.05):
    charges = np.arange(0, top + step / 2, step)
    return charges, np.minimum(charges, knee)


def test_linear_range_stops_at_the_knee():
    print("finding the linear range of a ramp that clips at 300 mV")
    charges, outputs = saturating()
    assert measure.linear_range(charges, outputs) == pytest.approx(0.30)


def test_linear_range_in_either_order():
    print("finding the linear range of a clipping ramp in three orders")
    charges, outputs = saturating()
    assert measure.linear_range(charges[::-1], outputs[::-1]) == pytest.approx(0.30)
    order = np.array([3, 0, 7, 1, 5, 2, 6, 4])
    assert measure.linear_range(charges[order], outputs[order]) == pytest.approx(0.30)


def soft_knee():
    """31 points whose output bends below the line from 300 mV on, by the square of the excess."""
    charges = np.arange(31) * 0.02
    return charges, np.where(charges <= 0.3, charges, charges - (charges - 0.3) ** 2)


def deviation_pct(charges, outputs, end):
    gain, offset = np.polyfit(charges[:end], outputs[:end], 1)
    return 100 * np.max(np.abs(outputs[:end] - (gain * charges[:end] + offset))) / (gain * np.ptp(charges[:end]))


def test_linear_range_stops_at_the_last_sample_within_2_pct_of_a_soft_knee():
    print("finding the linear range of a soft knee whose 2 % point lies between two samples")
    charges, outputs = soft_knee()

    # Check the case: 21 points lie within 2 %, 22 do not, and the 1 % point is two samples earlier
    assert 1.5 < deviation_pct(charges, outputs, 21) < 2.0 < deviation_pct(charges, outputs, 22)
    assert deviation_pct(charges, outputs, 19) < 1.0 < deviation_pct(charges, outputs, 20)

    # The span of the first 21 points, from their own fit
    found = measure.linear_range(charges, outputs)
    print(f"linear range {found * 1e3:.4f} mV")
    assert found == pytest.approx(0.3948051948051947, rel=1e-9)
    assert measure.linear_range(charges[::-1], outputs[::-1]) == pytest.approx(0.3948051948051947, rel=1e-9)


def test_linear_range_of_falling_output_is_zero():
    print("finding the linear range of a falling ramp")
    charges, outputs = saturating()
    assert measure.linear_range(charges, -outputs) == 0.0


def test_linearity_error_uses_the_first_window_only():
    print("measuring the error over the first 200 mV")
    charges = np.linspace(0, 0.36, 9)
    outputs = charges.copy()
    outputs[:5] += 0.002 * np.array(BOW)
    outputs[5:] = 0.225 + 0.1 * np.sqrt(np.maximum(charges[5:] - 0.225, 0))
    assert measure.linearity_error(charges, outputs) == pytest.approx(1.0)


def test_linearity_error_needs_three_points():
    print("measuring the error with two points inside the window")
    with pytest.raises(MeasureFailed):
        measure.linearity_error([0, 1, 2, 3], [0, 0.3, 0.6, 0.9])


@pytest.mark.parametrize("normal, settled, worst", [([0.5, 0.7], [0.5003, 0.6990], 1e-3), ([0.7, 0.5], [0.6990, 0.5003], 1e-3)])
def test_sample_error_takes_the_worst(normal, settled, worst):
    print(f"comparing {normal} with {settled}")
    assert measure.sample_error(normal, settled) == pytest.approx(worst)


@pytest.mark.parametrize("normal, settled", [([0.5, 0.7], [0.5, 0.7011]), ([0.7011, 0.5], [0.7, 0.5])])
def test_sample_error_counts_either_sample_alone(normal, settled):
    print(f"comparing {normal} with {settled}")
    assert measure.sample_error(normal, settled) == pytest.approx(1.1e-3)


def test_swing_over_a_window():
    print("taking the swing of a ramp and a step over a window")
    time = np.linspace(0, 1, 11)
    assert measure.swing(time, time, 0.25, 0.75) == pytest.approx(0.5)
    assert measure.swing(time, np.where(time > 0.55, 2.0, 1.0), 0.0, 0.5) == 0.0
    assert measure.swing(time, np.where(time > 0.55, 2.0, 1.0), 0.5, 1.0) == pytest.approx(1.0)
    with pytest.raises(WaveError):
        measure.swing(time, time, 0.5, 1.5)


def test_periods():
    print("taking periods of rising edges")
    assert list(measure.periods([0.0, 1.0, 3.0])) == pytest.approx([1.0, 2.0])
    with pytest.raises(WaveError):
        measure.periods([0.0, 3.0, 1.0])
    with pytest.raises(MeasureFailed):
        measure.periods([1.0])


def test_average_of_a_step_and_a_ramp():
    print("averaging a step and a ramp")
    time = np.array([0.0, 0.5, 0.5, 1.0])
    assert measure.average(time, [1.0, 1.0, 3.0, 3.0], 0.25, 0.75) == pytest.approx(2.0)
    assert measure.average(np.linspace(0, 1, 11), np.linspace(0, 1, 11), 0.0, 1.0) == pytest.approx(0.5)
    assert measure.average(np.linspace(0, 1, 11), np.linspace(0, 1, 11), 0.5, 1.0) == pytest.approx(0.75)


def test_average_refuses_a_window_outside_the_run():
    print("averaging past the end of a run")
    with pytest.raises(WaveError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_noise_sum_counts_each_sample():
    print("summing noise parts")
    assert measure.noise_sum({"a": (3.0, 1), "b": (4.0, 1)}) == pytest.approx(5.0)
    assert measure.noise_sum({"a": (1.0, 2)}) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("parts", [{}, {"a": (-1.0, 1)}, {"a": (math.nan, 1)}, {"a": (1.0, 0)}, {"a": (1.0, 1.5)}])
def test_noise_sum_refuses_bad_parts(parts):
    print(f"summing the noise parts {parts}")
    with pytest.raises(WaveError):
        measure.noise_sum(parts)
