"""Behavioural model of the Dulco column."""

import dataclasses
import math

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# A curve answers up to this share of its span beyond either end, linearly, and refuses anything further
REACH = 0.05


class ModelError(ValueError):
    """Parameters that no column can have, or a question that the parameters cannot answer."""


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is {value}, not a finite number")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if not value > 0:
        raise ModelError(f"{what} is {value:.4g}, not positive")
    return value


def _not_negative(value, what):
    value = _finite(value, what)
    if value < 0:
        raise ModelError(f"{what} is {value:.4g}, which is negative")
    return value


@dataclasses.dataclass(frozen=True)
class Curve:
    """Measured transfer of one stage: y at each x, linear between the points."""

    x: tuple
    y: tuple
    name: str = "curve"

    def __post_init__(self):
        x = [_finite(value, f"{self.name}: an input point") for value in self.x]
        y = [_finite(value, f"{self.name}: an output point") for value in self.y]
        if len(x) != len(y):
            raise ModelError(f"{self.name}: {len(x)} inputs against {len(y)} outputs")
        if len(x) < 2:
            raise ModelError(f"{self.name}: needs at least two points, has {len(x)}")

        # Sort by input and refuse a repeated input
        order = sorted(range(len(x)), key=lambda k: x[k])
        x, y = [x[k] for k in order], [y[k] for k in order]
        if any(later - earlier <= 0 for earlier, later in zip(x, x[1:])):
            raise ModelError(f"{self.name}: two points share one input")
        object.__setattr__(self, "x", tuple(x))
        object.__setattr__(self, "y", tuple(y))

    def at(self, value):
        value = _finite(value, f"{self.name}: the input")
        low, high = self.x[0], self.x[-1]
        margin = REACH * (high - low)
        if not low - margin <= value <= high + margin:
            raise ModelError(f"{self.name}: {value:.6g} lies outside the measured {low:.6g} to {high:.6g}")

        # Extend the end segments a little, so a level a few microvolts past the last point still answers
        if value < low:
            return self.y[0] + (value - low) * (self.y[1] - self.y[0]) / (self.x[1] - low)
        if value > high:
            return self.y[-1] + (value - high) * (self.y[-1] - self.y[-2]) / (high - self.x[-2])
        return float(np.interp(value, self.x, self.y))

    def slope(self, low, high):
        """Secant slope between two inputs."""
        if low == high:
            raise ModelError(f"{self.name}: a slope needs two different inputs")
        return (self.at(high) - self.at(low)) / (high - low)

    def to_dict(self):
        return {"x": list(self.x), "y": list(self.y)}


CURVES = ("fd_signal", "pixel", "injection_signal", "idle_source", "follower_a1_signal", "follower_a1_reset", "follower_a2_signal", "follower_a2_reset", "crowbar_signal", "crowbar_reset")


@dataclasses.dataclass(frozen=True)
class ColumnParameters:
    """Parameters of one corner, each from a block simulation at that corner.

    Voltages are in V, charges in C, capacitances in F and the temperature in K. The reset branch samples
    the dark level only, so its injection is one value."""

    corner: str
    temperature: float

    # floating diffusion and pixel follower
    fd_signal: Curve
    pixel: Curve
    column_reset: float

    # sampling and its charge injection on each branch
    injection_signal: Curve
    injection_reset: float
    hold_capacitance_signal: float
    hold_capacitance_reset: float

    # Lift of the hold nodes at the read start, through the follower gates. Each follower's Vsg during the
    # read is a line in its hold level, given as (Vsg at a zero hold level, slope).
    idle_source: Curve
    coupling_signal: float
    coupling_reset: float
    vsg_signal: tuple
    vsg_reset: tuple

    # Output followers, bus level against hold level, at each strobe. Each strobe keeps its own curve, since the
    # bus has settled a little further by A2.
    follower_a1_signal: Curve
    follower_a1_reset: Curve
    follower_a2_signal: Curve
    follower_a2_reset: Curve

    # crowbar step of each side against the charge-shared level
    crowbar_signal: Curve
    crowbar_reset: Curve

    # noise, rms: the column line per sample from the pixel and sink, the shared bias per sample, and the
    # followers per line and read
    column_noise: float
    bias_noise: float
    follower_noise: float

    # mismatch, sigma
    injection_sigma_signal: float
    injection_sigma_reset: float
    follower_sigma_signal: float
    follower_sigma_reset: float
    crowbar_sigma: float

    def __post_init__(self):
        for name in CURVES:
            if not isinstance(getattr(self, name), Curve):
                raise ModelError(f"{name} is {getattr(self, name)!r}, not a measured curve")
        _positive(self.temperature, "temperature")
        for name in ("hold_capacitance_signal", "hold_capacitance_reset"):
            _positive(getattr(self, name), name)
        for name in ("column_reset", "injection_reset"):
            _finite(getattr(self, name), name)
        for name in ("vsg_signal", "vsg_reset"):
            line = getattr(self, name)
            if not isinstance(line, (tuple, list)) or len(line) != 2:
                raise ModelError(f"{name} is {line!r}, not an offset and a slope")
            object.__setattr__(self, name, (_finite(line[0], f"{name} offset"), _finite(line[1], f"{name} slope")))
        for name in ("coupling_signal", "coupling_reset"):
            if not 0 <= _finite(getattr(self, name), name) < 0.5:
                raise ModelError(f"{name} is {getattr(self, name):.4g}, not a coupling ratio between 0 and 0.5")
        for name in ("column_noise", "bias_noise", "follower_noise", "injection_sigma_signal", "injection_sigma_reset",
                     "follower_sigma_signal", "follower_sigma_reset", "crowbar_sigma"):
            _not_negative(getattr(self, name), name)

    def to_dict(self):
        return {field.name: (value.to_dict() if isinstance(value, Curve) else list(value) if isinstance(value, tuple) else value)
                for field in dataclasses.fields(self) for value in [getattr(self, field.name)]}

    @classmethod
    def from_dict(cls, data):
        """Parameters from a mapping such as to_dict() gives, with every field present and no other."""
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ModelError(f"parameters lack {', '.join(missing) or 'nothing'} and hold unknown {', '.join(unknown) or 'nothing'}")
        values = {}
        for name in names:
            value = data[name]
            if name in CURVES:
                if not isinstance(value, dict) or set(value) != {"x", "y"}:
                    raise ModelError(f"{name} must give its points as x and y")
                value = Curve(tuple(value["x"]), tuple(value["y"]), name)
            values[name] = value
        return cls(**values)


# Charge on the floating diffusion and the pixel follower

def fd_voltage(parameters, charge):
    """Floating diffusion at the signal sample after a photo-charge (C) since its reset."""
    return parameters.fd_signal.at(charge)


def fd_capacitance(parameters, low, high):
    """Capacitance that the charge between two photo-charges sees, from dV = -dQ / C."""
    return -1.0 / parameters.fd_signal.slope(low, high)


def column_level(parameters, fd):
    return parameters.pixel.at(fd)


def pixel_gain(parameters, low, high):
    """Column level step against floating-diffusion step between two floating-diffusion levels."""
    return parameters.pixel.slope(low, high)


# Sampling with its charge injection

def sampled_signal(parameters, column):
    """Hold level of the signal branch after its switch opens: the column level plus its injection step."""
    return column + parameters.injection_signal.at(column)


def sampled_reset(parameters):
    return parameters.column_reset + parameters.injection_reset


def injection_charge(step, capacitance):
    """Charge that a switch leaves on its hold node for a given step of the hold level."""
    return step * _positive(capacitance, "hold capacitance")


# Read start, crowbar and output followers

def read_holds(parameters, hold_signal, hold_reset):
    """Hold levels during the read.

    The equalizer leaves both follower sources at one idle level above the lower hold. When the read starts,
    each source jumps to its lifted hold plus its follower's Vsg, and its gate couples the jump back onto its hold:
    lifted = hold + coupling * (lifted + vsg(lifted) - idle), with vsg = offset + slope * lifted."""
    idle = min(hold_signal, hold_reset)
    idle += parameters.idle_source.at(idle)
    lifted = []
    for hold, coupling, (offset, slope) in ((hold_signal, parameters.coupling_signal, parameters.vsg_signal),
                                            (hold_reset, parameters.coupling_reset, parameters.vsg_reset)):
        lifted.append((hold + coupling * (offset - idle)) / (1 - coupling * (1 + slope)))
    return lifted[0], lifted[1]


def crowbar(parameters, hold_signal, hold_reset):
    """Hold levels after the crowbar has shared their charge and opened again.

    The charge shares by the hold capacitances, and each side then moves by the crowbar's own step at that level."""
    shared = ((parameters.hold_capacitance_signal * hold_signal + parameters.hold_capacitance_reset * hold_reset)
              / (parameters.hold_capacitance_signal + parameters.hold_capacitance_reset))
    return shared + parameters.crowbar_signal.at(shared), shared + parameters.crowbar_reset.at(shared)


def outputs(parameters, charge):
    """A1, A2 and the levels of every stage for one photo-charge."""
    fd = fd_voltage(parameters, charge)
    column = column_level(parameters, fd)
    hold_signal, hold_reset = sampled_signal(parameters, column), sampled_reset(parameters)
    read_signal, read_reset = read_holds(parameters, hold_signal, hold_reset)
    a1 = parameters.follower_a1_reset.at(read_reset) - parameters.follower_a1_signal.at(read_signal)
    shared_signal, shared_reset = crowbar(parameters, read_signal, read_reset)
    a2 = parameters.follower_a2_reset.at(shared_reset) - parameters.follower_a2_signal.at(shared_signal)
    return {"fd": fd, "column": column, "hold_signal": hold_signal, "hold_reset": hold_reset, "read_signal": read_signal,
            "read_reset": read_reset, "a1": a1, "a2": a2, "output": a1 - a2}


def output(parameters, charge):
    """A1 - A2 for one photo-charge (C)."""
    return outputs(parameters, charge)["output"]


def conversion_gain(parameters, charges):
    """Least-squares slope of A1 - A2 against photo-charge (V/C) over the given charges."""
    return measure.transfer_fit(charges, [output(parameters, charge) for charge in charges]).gain


def gain_error_pct(model_gain, transistor_gain):
    """Signed error of the model gain against the transistor gain, in percent of the latter."""
    transistor_gain = _positive(transistor_gain, "transistor gain")
    return 100 * (_finite(model_gain, "model gain") - transistor_gain) / transistor_gain


# Noise

def ktc_noise(capacitance, temperature):
    """rms voltage that a switch leaves on a capacitance when it opens."""
    return math.sqrt(BOLTZMANN * _positive(temperature, "temperature") / _positive(capacitance, "capacitance"))


def crowbar_noise(capacitance_signal, capacitance_reset, temperature):
    """rms difference that the crowbar leaves across the pair when it opens, kT over their series capacitance."""
    series = 1 / (1 / _positive(capacitance_signal, "capacitance") + 1 / _positive(capacitance_reset, "capacitance"))
    return ktc_noise(series, temperature)


def noise_parts(parameters, hold_capacitance=None):
    """{part: (rms, times sampled)} of the readout noise at A1 - A2, pixel reset kTC excluded.

    With hold_capacitance given, both holds take that value. The column line noise and the shared bias's
    noise reach the hold through the column line, which the hold capacitance band-limits, so their sampled
    power scales inversely with it. The follower noise is set by the source capacitor and the bus, so it
    stays. The bias part is the same in every column of a row, and row_noise gives it alone."""
    signal, reset = parameters.hold_capacitance_signal, parameters.hold_capacitance_reset
    column, bias = parameters.column_noise, parameters.bias_noise
    if hold_capacitance is not None:
        hold_capacitance = _positive(hold_capacitance, "hold capacitance")
        scale = math.sqrt((signal + reset) / 2 / hold_capacitance)
        column, bias = column * scale, bias * scale
        signal = reset = hold_capacitance
    return {"sample_signal": (ktc_noise(signal, parameters.temperature), 1),
            "sample_reset": (ktc_noise(reset, parameters.temperature), 1),
            "crowbar": (crowbar_noise(signal, reset, parameters.temperature), 1),
            "column": (column, 2),
            "bias": (bias, 2),
            "follower": (parameters.follower_noise, 4)}


def readout_noise(parameters, hold_capacitance=None):
    return measure.noise_sum(noise_parts(parameters, hold_capacitance))


def row_noise(parameters, hold_capacitance=None):
    """Part of the readout noise that the shared bias gives alike to every column of a row."""
    return measure.noise_sum({"bias": noise_parts(parameters, hold_capacitance)["bias"]})


def noise_error_pct(model_noise, transistor_noise):
    """Signed error of the model's readout noise against the transistor figure, in percent of the latter."""
    transistor_noise = _positive(transistor_noise, "transistor noise")
    return 100 * (_positive(model_noise, "model noise") - transistor_noise) / transistor_noise


# Mismatch

def residual_sigma(parameters):
    """Sigma of A1 - A2 at zero signal.

    The followers' own offsets appear in A1 and A2 alike and cancel, but each one also sets how far its source
    jumps at the read start, so it lifts its hold by its coupling ratio times its offset until the crowbar
    shares the pair. The injection of each sampling switch and the crowbar's step across the pair add to that."""
    return math.sqrt(parameters.injection_sigma_signal**2 + parameters.injection_sigma_reset**2
                     + (parameters.coupling_signal * parameters.follower_sigma_signal)**2
                     + (parameters.coupling_reset * parameters.follower_sigma_reset)**2 + parameters.crowbar_sigma**2)


def raw_sigma(parameters):
    """Sigma of A1 alone at zero signal: both followers' offsets and both injections."""
    return math.hypot(parameters.follower_sigma_signal, parameters.follower_sigma_reset,
                      parameters.injection_sigma_signal, parameters.injection_sigma_reset)


def column_offsets(parameters, count, seed):
    """(residual, raw A1) offsets of `count` columns, each drawn from independent device terms with a fixed seed."""
    if int(count) != count or count < 2:
        raise ModelError(f"an offset record needs two or more columns, not {count}")
    generator = np.random.default_rng(seed)
    draw = {name: generator.normal(0.0, getattr(parameters, name), int(count))
            for name in ("injection_sigma_signal", "injection_sigma_reset", "follower_sigma_signal",
                         "follower_sigma_reset", "crowbar_sigma")}
    injection = draw["injection_sigma_reset"] - draw["injection_sigma_signal"]
    lift = parameters.coupling_reset * draw["follower_sigma_reset"] - parameters.coupling_signal * draw["follower_sigma_signal"]
    residual = injection + lift - draw["crowbar_sigma"]
    raw = injection + draw["follower_sigma_reset"] - draw["follower_sigma_signal"]
    return residual, raw
