"""Column model and model bench helpers on parameters with known answers."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from dulco import model, model_bench, model_records
from dulco.measure import MeasureFailed
from dulco.model import ColumnParameters, Curve, ModelError

CASES = Path(__file__).parent / "cases"
TEMPERATURE = 300.0
KT = model.BOLTZMANN * TEMPERATURE


def line(name, gain, offset, low, high):
    return Curve((low, high), (offset + gain * low, offset + gain * high), name)


def ideal(**changes):
    """A column with a 10 fF floating diffusion, a pixel gain of 0.8, no injection, no lift and unity followers.

    The reset branch holds 0.6 V, so A1 - A2 is 0.8 V per 10 fF of charge."""
    values = dict(
        corner="test", temperature=TEMPERATURE,
        fd_signal=line("fd_signal", -1e14, 1.2, 0.0, 5e-15),
        pixel=line("pixel", 0.8, -0.36, 0.6, 1.25), column_reset=0.6,
        injection_signal=line("injection_signal", 0.0, 0.0, 0.1, 0.9), injection_reset=0.0,
        hold_capacitance_signal=2e-12, hold_capacitance_reset=2e-12,
        idle_source=line("idle_source", 0.0, 0.25, 0.1, 0.9), coupling_signal=0.0, coupling_reset=0.0,
        vsg_signal=(0.5, 0.0), vsg_reset=(0.5, 0.0),
        follower_a1_signal=line("follower_a1_signal", 1.0, 0.5, 0.1, 0.9),
        follower_a1_reset=line("follower_a1_reset", 1.0, 0.5, 0.1, 0.9),
        follower_a2_signal=line("follower_a2_signal", 1.0, 0.5, 0.1, 0.9),
        follower_a2_reset=line("follower_a2_reset", 1.0, 0.5, 0.1, 0.9),
        crowbar_signal=line("crowbar_signal", 0.0, 0.0, 0.1, 0.9), crowbar_reset=line("crowbar_reset", 0.0, 0.0, 0.1, 0.9),
        column_noise=50e-6, bias_noise=30e-6, follower_noise=60e-6,
        injection_sigma_signal=0.3e-3, injection_sigma_reset=0.4e-3, follower_sigma_signal=2e-3, follower_sigma_reset=3e-3,
        crowbar_sigma=0.1e-3)
    values.update(changes)
    return ColumnParameters(**values)


# Known answers of the signal chain

def test_charge_gives_its_voltage_on_the_floating_diffusion():
    print("1 fC on a 10 fF floating diffusion")
    parameters = ideal()
    assert model.fd_voltage(parameters, 1e-15) == pytest.approx(1.2 - 0.1)
    assert model.fd_capacitance(parameters, 0.0, 2e-15) == pytest.approx(10e-15)


def test_pixel_gain_is_the_column_step_over_the_floating_diffusion_step():
    print("pixel follower of gain 0.8")
    parameters = ideal()
    assert model.column_level(parameters, 1.1) == pytest.approx(0.52)
    assert model.pixel_gain(parameters, 1.0, 1.2) == pytest.approx(0.8)


def test_ideal_column_gives_charge_over_capacitance_times_pixel_gain():
    print("ideal column at 0, 1 and 2 fC")
    parameters = ideal()
    for charge in (0.0, 1e-15, 2e-15):
        assert model.output(parameters, charge) == pytest.approx(0.8 * charge / 10e-15, abs=1e-12)
    assert model.conversion_gain(parameters, [0.0, 1e-15, 2e-15]) == pytest.approx(0.8 / 10e-15)


def test_injection_slope_scales_the_gain():
    print("injection step falling by 2 % of the column level")
    parameters = ideal(injection_signal=line("injection_signal", -0.02, 0.012, 0.1, 0.9))
    assert model.sampled_signal(parameters, 0.5) == pytest.approx(0.5 - 0.01 + 0.012)
    assert model.conversion_gain(parameters, [0.0, 1e-15, 2e-15]) == pytest.approx(0.98 * 0.8 / 10e-15)


def test_injection_charge_is_step_times_capacitance():
    print("2 mV step on 2 pF")
    assert model.injection_charge(-2e-3, 2e-12) == pytest.approx(-4e-15)


def test_read_lift_follows_the_source_jump():
    print("lift with coupling 0.02, Vsg 0.5 V and the idle source 0.25 V above the lower hold")
    parameters = ideal(coupling_signal=0.02, coupling_reset=0.02)
    lifted_signal, lifted_reset = model.read_holds(parameters, 0.4, 0.6)
    assert lifted_signal == pytest.approx((0.4 + 0.02 * (0.5 - 0.65)) / 0.98)
    assert lifted_reset == pytest.approx((0.6 + 0.02 * (0.5 - 0.65)) / 0.98)
    assert lifted_reset - lifted_signal == pytest.approx(0.2 / 0.98)


def test_read_lift_takes_the_lower_hold_in_either_order():
    print("lift with the reset hold below the signal hold")
    parameters = ideal(coupling_signal=0.02, coupling_reset=0.02)
    lifted_signal, lifted_reset = model.read_holds(parameters, 0.6, 0.4)
    assert lifted_reset == pytest.approx((0.4 + 0.02 * (0.5 - 0.65)) / 0.98)
    assert lifted_signal == pytest.approx((0.6 + 0.02 * (0.5 - 0.65)) / 0.98)


@pytest.mark.parametrize("signal, reset, expected", [(1e-12, 3e-12, 0.7), (3e-12, 1e-12, 0.5)])
def test_crowbar_shares_charge_by_capacitance(signal, reset, expected):
    print(f"crowbar across {signal * 1e12:g} pF at 0.4 V and {reset * 1e12:g} pF at 0.8 V")
    parameters = ideal(hold_capacitance_signal=signal, hold_capacitance_reset=reset)
    assert model.crowbar(parameters, 0.4, 0.8) == pytest.approx((expected, expected))


def test_crowbar_step_of_one_side_moves_a2():
    print("crowbar leaving the signal side 1 mV high")
    parameters = ideal(crowbar_signal=line("crowbar_signal", 0.0, 1e-3, 0.1, 0.9))
    levels = model.outputs(parameters, 1e-15)
    assert levels["a2"] == pytest.approx(-1e-3)
    assert levels["output"] == pytest.approx(0.08 + 1e-3)


def test_follower_offsets_cancel_but_gain_does_not():
    print("followers with unequal offsets, then with gain 0.95")
    offsets = ideal(follower_a1_reset=line("follower_a1_reset", 1.0, 0.53, 0.1, 0.9),
                    follower_a2_reset=line("follower_a2_reset", 1.0, 0.53, 0.1, 0.9))
    assert model.output(offsets, 1e-15) == pytest.approx(0.08)
    gains = {name: line(name, 0.95, 0.5, 0.1, 0.9) for name in
             ("follower_a1_signal", "follower_a1_reset", "follower_a2_signal", "follower_a2_reset")}
    assert model.conversion_gain(ideal(**gains), [0.0, 1e-15, 2e-15]) == pytest.approx(0.95 * 0.8 / 10e-15)


@pytest.mark.parametrize("model_gain, expected", [(1.02, 2.0), (0.98, -2.0)])
def test_gain_error_is_signed_against_the_transistors(model_gain, expected):
    print(f"model gain {model_gain} against 1")
    assert model.gain_error_pct(model_gain, 1.0) == pytest.approx(expected)


def test_falling_model_output_has_no_gain():
    print("pixel follower with a negative gain")
    with pytest.raises(MeasureFailed, match="not positive"):
        model.conversion_gain(ideal(pixel=line("pixel", -0.8, 1.56, 0.6, 1.25)), [0.0, 1e-15, 2e-15])


# Noise

@pytest.mark.parametrize("model_noise, expected", [(220e-6, 10.0), (180e-6, -10.0)])
def test_noise_error_is_signed_against_the_transistors(model_noise, expected):
    print(f"model noise {model_noise * 1e6:g} uV against 200 uV")
    assert model.noise_error_pct(model_noise, 200e-6) == pytest.approx(expected)
    with pytest.raises(ModelError, match="not positive"):
        model.noise_error_pct(model_noise, 0.0)


def test_ktc_noise_of_one_picofarad():
    print("kT/C on 1 pF at 300 K")
    assert model.ktc_noise(1e-12, TEMPERATURE) == pytest.approx(math.sqrt(KT / 1e-12))
    assert model.ktc_noise(1e-12, TEMPERATURE) == pytest.approx(64.4e-6, rel=1e-3)


@pytest.mark.parametrize("signal, reset", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_crowbar_noise_is_kt_over_the_series_capacitance(signal, reset):
    print(f"crowbar across {signal * 1e12:g} pF and {reset * 1e12:g} pF")
    assert model.crowbar_noise(signal, reset, TEMPERATURE) == pytest.approx(math.sqrt(KT / 0.75e-12))


def test_readout_noise_sums_every_sample():
    print("readout noise of two samples, the crowbar, two column and bias samples and four follower reads")
    expected = math.sqrt(2 * KT / 2e-12 + KT / 1e-12 + 2 * 50e-6**2 + 2 * 30e-6**2 + 4 * 60e-6**2)
    assert model.readout_noise(ideal()) == pytest.approx(expected)
    assert model.row_noise(ideal()) == pytest.approx(math.sqrt(2) * 30e-6)


def test_readout_noise_against_hold_capacitance():
    print("readout noise with both holds at 4 pF")
    expected = math.sqrt(2 * KT / 4e-12 + KT / 2e-12 + 2 * 50e-6**2 / 2 + 2 * 30e-6**2 / 2 + 4 * 60e-6**2)
    assert model.readout_noise(ideal(), hold_capacitance=4e-12) == pytest.approx(expected)


# Mismatch

def test_residual_and_raw_sigma_sum_their_terms():
    print("residual and raw A1 sigma from known device terms")
    parameters = ideal(coupling_signal=0.02, coupling_reset=0.01)
    residual = math.sqrt(0.3**2 + 0.4**2 + (0.02 * 2) ** 2 + (0.01 * 3) ** 2 + 0.1**2) * 1e-3
    assert model.residual_sigma(parameters) == pytest.approx(residual)
    assert model.raw_sigma(parameters) == pytest.approx(math.sqrt(0.3**2 + 0.4**2 + 2**2 + 3**2) * 1e-3)


def test_drawn_columns_have_the_model_sigmas():
    print("20000 columns drawn with a fixed seed")
    parameters = ideal(coupling_signal=0.02, coupling_reset=0.01)
    residual, raw = model.column_offsets(parameters, 20000, seed=1)
    assert np.std(residual) == pytest.approx(model.residual_sigma(parameters), rel=0.03)
    assert np.std(raw) == pytest.approx(model.raw_sigma(parameters), rel=0.03)
    again, _ = model.column_offsets(parameters, 20000, seed=1)
    assert np.array_equal(residual, again)


# Curves

def test_curve_sorts_and_interpolates():
    print("curve given out of order")
    curve = Curve((0.3, 0.1, 0.2), (3.0, 1.0, 2.5))
    assert curve.x == (0.1, 0.2, 0.3)
    assert curve.at(0.15) == pytest.approx(1.75)
    assert curve.slope(0.1, 0.3) == pytest.approx(10.0)


def test_curve_reaches_a_little_past_its_ends_only():
    print("curve asked just past and far past its end")
    curve = Curve((0.0, 1.0), (0.0, 2.0))
    assert curve.at(1.04) == pytest.approx(2.08)
    with pytest.raises(ModelError, match="outside"):
        curve.at(1.2)
    with pytest.raises(ModelError, match="outside"):
        curve.at(-0.2)


# Garbled parameters

@pytest.mark.parametrize("changes, message", [
    ({"hold_capacitance_signal": -2e-12}, "not positive"),
    ({"hold_capacitance_reset": 0.0}, "not positive"),
    ({"temperature": math.nan}, "not a finite"),
    ({"column_reset": math.inf}, "not a finite"),
    ({"column_noise": -1e-6}, "negative"),
    ({"crowbar_sigma": "none"}, "not a number"),
    ({"coupling_signal": 0.7}, "coupling ratio"),
    ({"vsg_reset": (0.5,)}, "offset and a slope"),
    ({"pixel": ((0.6, 1.2), (0.1, 0.6))}, "not a measured curve"),
])
def test_garbled_parameters_fail(changes, message):
    print(f"parameters with {changes}")
    with pytest.raises(ModelError, match=message):
        ideal(**changes)


@pytest.mark.parametrize("x, y, message", [((0.1, math.nan), (1.0, 2.0), "not a finite"), ((0.1,), (1.0,), "two points"),
                                            ((0.1, 0.2), (1.0,), "against"), ((0.1, 0.1), (1.0, 2.0), "share one input")])
def test_garbled_curves_fail(x, y, message):
    print(f"curve {x} against {y}")
    with pytest.raises(ModelError, match=message):
        Curve(x, y)


def test_missing_field_fails():
    print("parameters without their follower noise")
    data = ideal().to_dict()
    del data["follower_noise"]
    with pytest.raises(ModelError, match="lack follower_noise"):
        ColumnParameters.from_dict(data)
    with pytest.raises(TypeError):
        ColumnParameters(**{key: value for key, value in dataclasses.asdict(ideal()).items() if key != "follower_noise"})


def test_unknown_field_fails():
    print("parameters with a field the model does not know")
    data = ideal().to_dict() | {"gain": 1.0}
    with pytest.raises(ModelError, match="unknown gain"):
        ColumnParameters.from_dict(data)


def test_parameters_survive_their_record():
    print("parameters written and read back")
    parameters = ideal(coupling_signal=0.02)
    again = ColumnParameters.from_dict(parameters.to_dict())
    assert again == parameters
    assert model.output(again, 1e-15) == model.output(parameters, 1e-15)


# Model bench helpers

def test_spice_numbers():
    print("SPICE values with and without a scale")
    assert model_bench.spice_number("10f") == pytest.approx(10e-15)
    assert model_bench.spice_number("1.5e-13") == pytest.approx(1.5e-13)
    assert model_bench.spice_number("0.5p") == pytest.approx(0.5e-12)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.spice_number("ten")


@pytest.mark.parametrize("case", ["model_core_flat.spice", "model_core_hierarchy.spice"])
def test_hold_units_of_a_flat_and_a_hierarchical_core(case):
    print(f"hold units of {case}")
    units = model_bench.hold_units((CASES / case).read_text())
    assert len(units["hold_s"][0]) == len(units["hold_r"][0]) == 2
    assert units["hold_s"][1] == pytest.approx(30e-15 if "flat" in case else 0.0)
    assert units["hold_r"][1] == pytest.approx(50e-15 if "flat" in case else 0.0)
    assert all(name.startswith("@c.xcore.") and name.endswith(".c1[capacitance]") for name in units["hold_s"][0])


def test_hold_units_name_the_hierarchy():
    print("hold unit names through sample_hold")
    units = model_bench.hold_units((CASES / "model_core_hierarchy.spice").read_text())
    assert sorted(units["hold_s"][0]) == ["@c.xcore.xsample_s.xc1.c1[capacitance]", "@c.xcore.xsample_s.xc2.c1[capacitance]"]


def test_core_without_hold_units_fails():
    print("core netlist without a readout_core")
    with pytest.raises(model_bench.BenchFailed, match="no subcircuit"):
        model_bench.hold_units(".subckt pixel a b\n.ends\n")


def test_expand_drops_supplied_blocks_and_fills_variables(tmp_path):
    print("deck with an include, a supplied block and a variable")
    (tmp_path / "blocks.spice").write_text(".subckt pixel a b\nR1 a b 1k\n.ends pixel\n.subckt load a b\nR1 a b 2k\n.ends load\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include $SIGNOFF_NETLIST\n.include blocks.spice\nprint $MODEL_UNITS\n")
    lines = model_bench.expand(deck, {"pixel"}, {"SIGNOFF_NETLIST": "/run/cells.spice", "MODEL_UNITS": "@c.x1.c1[capacitance]"})
    assert lines[1] == ".include /run/cells.spice"
    assert ".subckt pixel a b" not in lines and ".subckt load a b" in lines
    assert lines[-1] == "print @c.x1.c1[capacitance]"


def test_expand_refuses_an_unset_variable(tmp_path):
    print("deck with a variable that is not set")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include $MODEL_LEVELS\n")
    with pytest.raises(model_bench.BenchFailed, match="not set"):
        model_bench.expand(deck, set(), {})


def test_coupling_is_lift_over_jump():
    print("lifts of 2 % of each source jump")
    assert model_bench._coupling([4e-3, 6e-3], [0.2, 0.3], "signal") == pytest.approx(0.02)
    with pytest.raises(model_bench.BenchFailed, match="falls"):
        model_bench._coupling([4e-3, 6e-3], [0.2, -0.3], "signal")


def test_vsg_line_over_both_strobes():
    print("Vsg of 0.5 V falling by 2 % of the hold level")
    holds = np.array([0.2, 0.4, 0.6])
    offset, slope = model_bench._vsg(holds, holds + 0.5 - 0.02 * holds, holds[:2], holds[:2] + 0.5 - 0.02 * holds[:2])
    assert offset == pytest.approx(0.5)
    assert slope == pytest.approx(-0.02)


def _row_waves(charges):
    """sel0 rising at every row start and a photocurrent pulse of each given charge in the read phase before its row."""
    time = np.arange(0.0, model_bench.edge(len(charges) + 1, 0), 1e-9)
    sel = np.zeros_like(time)
    current = np.zeros_like(time)
    for row in range(len(charges) + 1):
        sel[(time >= model_bench.edge(row, 0)) & (time < model_bench.edge(row, 29))] = 1.8
    for row, charge in enumerate(charges, start=1):
        start = model_bench.edge(row - 1, 30)
        current[(time >= start) & (time < start + 200e-9)] = charge / 200e-9
    return model_bench.Waves(time, {"sel": sel, "photocurrent": current})


def test_row_charges_come_from_the_photocurrent():
    print("photo-charges of 0.5, 1 and 2 fC before rows 1 to 3")
    waves = _row_waves([0.5e-15, 1e-15, 2e-15])
    assert model_bench._charges(waves, [1, 2, 3]) == pytest.approx([0.5e-15, 1e-15, 2e-15], rel=0.02)


def test_charges_that_do_not_rise_fail():
    print("photo-charges that fall row by row")
    waves = _row_waves([2e-15, 1e-15, 0.5e-15])
    with pytest.raises(model_bench.BenchFailed, match="do not rise"):
        model_bench._charges(waves, [1, 2, 3])


def test_rows_must_start_on_time():
    print("rows checked against the deck's timing, then one row late")
    waves = _row_waves([0.5e-15, 1e-15])
    model_bench._check_rows(waves, [0, 1, 2], 1.8, "test")
    late = model_bench.Waves(waves.time + 10e-9, {name: waves[name] for name in ("sel", "photocurrent")})
    with pytest.raises(model_bench.BenchFailed, match="does not start"):
        model_bench._check_rows(late, [1], 1.8, "test")


# Long records

def test_linearity_record_of_a_linear_column():
    print("linearity record of the ideal column")
    _, values = model_records.linearity(ideal())
    assert values["span_mv"] == pytest.approx(400.0)
    assert values["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["range_mv"] == pytest.approx(400.0)
    assert values["range_is_lower_bound"] == 1


def test_noise_record_falls_with_hold_capacitance():
    print("noise record of the ideal column")
    lines, values = model_records.noise_against_hold(ideal())
    noise = [float(line.split()[1]) for line in lines[1:]]
    assert noise == sorted(noise, reverse=True)
    assert values["readout_uv"] == pytest.approx(model.readout_noise(ideal()) * 1e6)


def test_offset_record_counts_columns():
    print("offset record of the ideal column")
    lines, values = model_records.offsets(ideal())
    assert sum(int(line.split()[2]) for line in lines[1:]) <= values["columns"] == model_records.OFFSET_COLUMNS
    assert values["residual_sigma_mv"] == pytest.approx(model.residual_sigma(ideal()) * 1e3, rel=0.03)


# Model bench entry point

def bench_output(tmp_path, monkeypatch, capsys, transistor_scale, noise_scale):
    """Printed figures of the model bench's main() on block runs with known answers.

    The blocks give the ideal column, the transistor column has transistor_scale times its gain, and the noise
    bench's analyses give noise_scale times its readout noise."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel vdd pd rst rd sel col vss\n.ends\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    parameters = ideal()
    charges = [0.0, 1e-15, 2e-15, 3e-15]
    gain = model.conversion_gain(parameters, charges)

    # Replace each simulation with its known answer
    monkeypatch.setattr(model_bench, "pixel_run", lambda runner, vdd: {"fd_signal": [1.2, 1.1], "fd_reset": [1.2, 1.2]})
    monkeypatch.setattr(model_bench, "core_run", lambda runner, vdd: {})
    monkeypatch.setattr(model_bench, "noise_run", lambda runner, text: {})
    monkeypatch.setattr(model_bench, "mismatch_run", lambda runner, vdd: {"residual": 0.1e-3, "raw": 3e-3})
    monkeypatch.setattr(model_bench, "build", lambda *arguments: parameters)
    monkeypatch.setattr(model_bench, "column_run", lambda runner, vdd: {
        "charge": charges, "output": [0.01 + transistor_scale * gain * charge for charge in charges],
        "fd": [model.fd_voltage(parameters, charge) for charge in charges]})
    monkeypatch.setattr(model_bench, "transistor_noise", lambda runner, text: {
        "readout_uv": noise_scale * model.readout_noise(parameters) * 1e6, "row_uv": 40.0})

    assert model_bench.main() == 0
    out = capsys.readouterr().out
    print(out)
    assert (tmp_path / "parameters.json").is_file()
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("transistor_scale, expected", [(1.05, 100 * (1 / 1.05 - 1)), (0.96, 100 * (1 / 0.96 - 1))])
def test_model_bench_compares_the_gains_on_a_known_answer(tmp_path, monkeypatch, capsys, transistor_scale, expected):
    print(f"running the model bench's entry point on a transistor gain {transistor_scale} times the model's")
    values = bench_output(tmp_path, monkeypatch, capsys, transistor_scale, 1.0)
    assert values["gain_error_signed_pct"] == pytest.approx(expected, rel=1e-5)
    assert values["gain_error_pct"] == pytest.approx(abs(expected), rel=1e-5)
    assert values["transistor_gain_uv_per_e"] == pytest.approx(transistor_scale * 0.8 / 10e-15 * model.ELECTRON * 1e6, rel=1e-5)


@pytest.mark.parametrize("noise_scale, expected", [(1.25, -20.0), (0.8, 25.0)])
def test_model_bench_compares_the_noise_on_a_known_answer(tmp_path, monkeypatch, capsys, noise_scale, expected):
    print(f"running the model bench's entry point on a transistor noise {noise_scale} times the model's")
    values = bench_output(tmp_path, monkeypatch, capsys, 1.0, noise_scale)
    assert values["noise_error_signed_pct"] == pytest.approx(expected, rel=1e-5)
    assert values["noise_error_pct"] == pytest.approx(abs(expected), rel=1e-5)
    assert values["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["row_noise_uv"] == pytest.approx(math.sqrt(2) * 30.0)


def test_model_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
