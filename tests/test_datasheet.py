"""Datasheet plot inputs from small runs with known numbers."""

import contextlib
import hashlib
import importlib.util
import io
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from dulco import post
from synthetic import VDD, Row, run, write

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15

# Load the plot script from doc/
_spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

# Residuals of the three offset samples at tt in mV, and the shift of each corner
FAST_SAMPLES = [0.1, 0.2, 0.6]
LOW_POWER_SAMPLES = [1.0, 1.5, 2.0]
CORNER_SHIFT = {"tt": 0.0, "ss_cold": 0.05, "ff_hot": 0.5}

# Sample sigmas of those residuals, worked by hand: sqrt(0.14 / 2) and sqrt(0.5 / 2)
FAST_SIGMA = 0.26457513110645906
LOW_POWER_SIGMA = 0.5

# Settling run: a fast frame, then (fast, charge, held open) rows. Rows 0 and 5 follow a mode change.
FULL = 3.0 * FEMTO
SETTLING_PLAN = [(False, 0.0, False), (False, FULL, False), (False, FULL, True), (False, 0.0, True), (False, 0.0, False),
                 (True, FULL, False), (True, FULL, True), (True, 0.0, True), (True, 0.0, False), (True, FULL, False)]


def write_offsets(spec, count=3, values=None):
    """Offset samples and the values table that judges their sigma."""
    lines = ["row,where,value,unit,netlist"]
    for corner, shift in CORNER_SHIFT.items():
        for index in range(count):
            folder = spec / "offset" / f"{corner}_sample_{index + 1}"
            folder.mkdir(parents=True)
            fast, low_power = FAST_SAMPLES[index] + shift, LOW_POWER_SAMPLES[index] + shift
            (folder / "post.log").write_text(f"measuring offset in {folder}\nresidual_mv = {fast:.6g}\nraw_a1_mv = -2.5\n"
                                             f"residual_lp_mv = {low_power:.6g}\nraw_a1_lp_mv = -2.6\n")
        for row, sigma in (("residual_offset", FAST_SIGMA), ("residual_offset_low_power", LOW_POWER_SIGMA)):
            lines.append(f'{row},"{corner}, sigma of {count} samples",{sigma},mV,schematic')
    (spec / "values.csv").write_text("\n".join(values or lines) + "\n")


def write_settling(folder, errors=None, corner="tt"):
    """A settling run of ideal rows, its deck title and supply, and the table that its measurement prints."""
    errors = errors or {}
    folder.mkdir(parents=True, exist_ok=True)
    rows = [Row(k, fast=True) for k in range(16)]
    for k, (fast, charge, paused) in enumerate(SETTLING_PLAN):
        error_s, error_r = errors.get(k, (0.0, 0.0))
        rows.append(Row(k, fast=fast, charge=charge, paused=paused, error_s=error_s, error_r=error_r))
    write(run(rows, dark=200.0), folder / "waves.txt")
    (folder / "run.sp").write_text(f"* run at {corner}, {VDD} V, 27 C\n.param vdd={VDD}\n.include cells.spice\n.param vdd={VDD}\n")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        assert post.main(["settling", str(folder), "--vdd", str(VDD)]) == 0
    (folder / "post.log").write_text(printed.getvalue())


def write_report(run_folder, inputs):
    (run_folder / "dulco").mkdir(parents=True, exist_ok=True)
    (run_folder / "dulco" / "report.json").write_text(json.dumps({"name": "dulco", "inputs": inputs}))


@pytest.fixture(scope="module")
def settling_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settling") / "tt"
    print("writing a settling run with a 0.4 mV signal error and a 0.7 mV reset error on fast row 9")
    write_settling(folder, {9: (0.4e-3, -0.7e-3)})
    return folder


@pytest.fixture
def run_folder(tmp_path, settling_folder):
    """A whole small sign-off run folder."""
    folder = tmp_path / "signoff"
    spec = folder / "dulco" / "spec"
    (spec / "column" / "tt").mkdir(parents=True)
    (spec / "noise" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_ramp.txt", spec / "column" / "tt" / "ramp.txt")
    shutil.copy(CASES / "datasheet_noise.log", spec / "noise" / "tt" / "post.log")
    shutil.copytree(settling_folder, spec / "settling" / "tt")
    write_offsets(spec)
    write_report(folder, {plots.CORE_LAYOUT: "0" * 64})
    return folder


# Ramps

def test_ramps_of_the_column_bench():
    print("reading the ramp table of a column run at tt")
    ramps = plots.read_ramps(CASES / "datasheet_ramp.txt")
    fast, low_power = ramps["fast"], ramps["low-power"]
    assert len(fast.charges_fc) == len(low_power.charges_fc) == 16
    assert fast.charges_fc[15] == pytest.approx(3.3)
    assert fast.outputs_mv[15] == pytest.approx(218.908)
    assert low_power.outputs_mv[0] == pytest.approx(-0.091)

    # Compare with the figures that the sign-off printed from the unrounded run
    assert fast.gain_uv_per_e == pytest.approx(10.8153, rel=1e-3)
    assert low_power.gain_uv_per_e == pytest.approx(11.0854, rel=1e-3)
    assert fast.error_pct == pytest.approx(0.649777, abs=0.005)
    assert low_power.error_pct == pytest.approx(0.716496, abs=0.005)


def _garble(text, change):
    lines = text.splitlines()
    if change == "swap A1 and A2 of one row":
        words = lines[5].split()
        words[2], words[3] = words[3], words[2]
        lines[5] = " ".join(words)
    elif change == "drop the fast ramp":
        start = lines.index("fast mode ramp")
        del lines[start:start + 18]
    elif change == "rename a header field":
        lines[1] = lines[1].replace("charge_fC", "charge_pC")
    elif change == "repeat a row":
        lines[6] = lines[5]
    elif change == "write a word for a number":
        lines[5] = lines[5].replace("47.235", "high")
    elif change == "turn the gain negative":
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) == 5 and words[0].isdigit():
                lines[index] = f"{words[0]} {words[1]} {words[3]} {words[2]} {-float(words[4]):.3f}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, message", [
    ("swap A1 and A2 of one row", "A1 - A2 ="),
    ("drop the fast ramp", "no fast ramp"),
    ("rename a header field", "no header"),
    ("repeat a row", "where row 4 belongs"),
    ("write a word for a number", "not a number"),
    ("turn the gain negative", "cannot be fitted"),
])
def test_ramps_fail_on_a_garbled_table(tmp_path, change, message):
    print(f"reading a ramp table after changes: {change}")
    path = tmp_path / "ramp.txt"
    path.write_text(_garble((CASES / "datasheet_ramp.txt").read_text(), change))
    with pytest.raises(plots.RunError, match=message):
        plots.read_ramps(path)


def test_ramps_fail_on_a_missing_table(tmp_path):
    print("reading a ramp table that is not there")
    with pytest.raises(plots.RunError, match="is missing"):
        plots.read_ramps(tmp_path / "ramp.txt")


# Offset samples

def test_offsets_count_and_mean_of_every_corner(tmp_path):
    print("reading three offset samples at each corner")
    write_offsets(tmp_path)
    offsets = plots.read_offsets(tmp_path)
    assert list(offsets) == ["tt", "ss_cold", "ff_hot"]
    for corner, shift in CORNER_SHIFT.items():
        assert len(offsets[corner]["fast"]) == len(offsets[corner]["low-power"]) == 3
        assert offsets[corner]["fast"].mean() == pytest.approx(0.3 + shift, abs=1e-9)
        assert offsets[corner]["low-power"].mean() == pytest.approx(1.5 + shift, abs=1e-9)
    plots.check_sigmas(offsets, plots.read_values(tmp_path / "values.csv"))


@pytest.mark.parametrize("row, judged", [("residual_offset", math.sqrt(0.14 / 3)), ("residual_offset_low_power", 2 * LOW_POWER_SIGMA)])
def test_offsets_fail_against_another_sigma(tmp_path, row, judged):
    print(f"reading offset samples against a values table that gives {row} as {judged:.4f} mV at ss_cold")
    write_offsets(tmp_path)
    values = plots.read_values(tmp_path / "values.csv")
    values[(row, "ss_cold")] = (judged, "ss_cold, sigma of 3 samples")
    with pytest.raises(plots.RunError, match="ss_cold .* samples give a sigma"):
        plots.check_sigmas(plots.read_offsets(tmp_path), values)


def test_offsets_fail_on_another_sample_count(tmp_path):
    print("reading three offset samples against a values table that counts 30")
    write_offsets(tmp_path)
    text = (tmp_path / "values.csv").read_text().replace("sigma of 3 samples", "sigma of 30 samples")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(plots.RunError, match="not as the sigma of 3 samples"):
        plots.check_sigmas(plots.read_offsets(tmp_path), plots.read_values(tmp_path / "values.csv"))


@pytest.mark.parametrize("change, message", [
    ("remove sample 2 at ss_cold", r"lacks ss_cold samples \[2\]"),
    ("remove every ff_hot sample", "no ff_hot sample"),
    ("remove the last tt sample", "unequal sample counts"),
    ("fail sample 1 at tt", "residual_mv = failed, not a number"),
    ("drop residual_lp_mv of sample 3 at ff_hot", "has no figure residual_lp_mv"),
    ("empty the log of sample 1 at tt", "holds no figure"),
])
def test_offsets_fail_on_a_missing_or_garbled_sample(tmp_path, change, message):
    print(f"reading offset samples after changes: {change}")
    write_offsets(tmp_path)
    folder = tmp_path / "offset"
    if change == "remove sample 2 at ss_cold":
        shutil.rmtree(folder / "ss_cold_sample_2")
    elif change == "remove every ff_hot sample":
        for index in (1, 2, 3):
            shutil.rmtree(folder / f"ff_hot_sample_{index}")
    elif change == "remove the last tt sample":
        shutil.rmtree(folder / "tt_sample_3")
    elif change == "fail sample 1 at tt":
        log = folder / "tt_sample_1" / "post.log"
        log.write_text(log.read_text().replace("residual_mv = 0.1", "residual_mv = failed"))
    elif change == "drop residual_lp_mv of sample 3 at ff_hot":
        log = folder / "ff_hot_sample_3" / "post.log"
        log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("residual_lp_mv")))
    elif change == "empty the log of sample 1 at tt":
        (folder / "tt_sample_1" / "post.log").write_text("")
    with pytest.raises(plots.RunError, match=message):
        plots.read_offsets(tmp_path)


def test_offsets_fail_on_samples_without_mismatch(tmp_path):
    print("reading offset samples that all give the same residual at ff_hot")
    write_offsets(tmp_path)
    for index in (1, 2, 3):
        (tmp_path / "offset" / f"ff_hot_sample_{index}" / "post.log").write_text("residual_mv = 0.4\nresidual_lp_mv = 1.2\n")
    with pytest.raises(plots.RunError, match="ff_hot samples in fast mode all give 0.4 mV"):
        plots.read_offsets(tmp_path)


def test_values_table_fails_on_a_word_for_a_number(tmp_path):
    print("reading a values table with a word where a sigma belongs")
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nresidual_offset,"tt, sigma of 30 samples",lots,mV,schematic\n')
    with pytest.raises(plots.RunError, match="not a number"):
        plots.read_values(path)


# Noise

def test_noise_counts_both_reads_of_each_stage():
    print("reading the noise figures of a run at tt")
    parts, total = plots.read_noise(CASES / "datasheet_noise.log")
    assert total == pytest.approx(169.972)
    assert parts["SHS and SHR sampling"] == pytest.approx(39.0962 * math.sqrt(2), rel=1e-6)
    assert parts["crowbar opening"] == pytest.approx(56.714, rel=1e-6)

    # Follower stage blocks, worked by hand: sqrt(2 (63.7802^2 + 63.7211^2)) and sqrt(2 (40.0081^2 + 39.7437^2))
    assert parts["output followers"] == pytest.approx(127.500, abs=0.01)
    assert parts["bus loads"] == pytest.approx(79.752, abs=0.01)
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(total, rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("readout_uv = 169.972", "readout_uv = 339.944", "the stages give"),
    ("sample_uv = 39.0962", "sample_uv = 78.1924", "the stages give"),
    ("load_s_uv = 40.0081", "load_s_uv = 80.0162", "the follower and load blocks give"),
    ("crowbar_uv = 56.714", "crowbar_uv = failed", "not a number"),
    ("follower_r_uv = 63.7211\n", "", "has no figure follower_r_uv"),
    ("sample_uv = 39.0962", "sample_uv = -39.0962", "not positive"),
])
def test_noise_fails_on_a_garbled_log(tmp_path, old, new, message):
    print(f"reading noise figures with {old.strip()!r} made {new.strip()!r}")
    path = tmp_path / "post.log"
    text = (CASES / "datasheet_noise.log").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(plots.RunError, match=message):
        plots.read_noise(path)


def test_noise_fails_on_a_missing_log(tmp_path):
    print("reading noise figures that are not there")
    with pytest.raises(plots.RunError, match="is missing"):
        plots.read_noise(tmp_path / "post.log")


# Settling

def test_settling_table_of_a_run_at_tt():
    print("reading the settling table of a run at tt")
    rows = plots.read_settling_table(CASES / "datasheet_settling.log")
    assert len(rows) == 6
    assert rows[0] == (1, "low-power", 6.3, 0.0516, 0.0208, True)
    assert rows[5] == (9, "fast", 6.3, 0.0052, 0.0605, False)


def test_settling_plots_the_steady_full_fast_row(settling_folder):
    print("finding the steady full-scale fast row of an ideal settling run")
    settling = plots.read_settling(settling_folder)
    assert settling.row == 9
    assert settling.charge_fc == pytest.approx(3.0)
    assert settling.signal_error_mv == pytest.approx(0.4, abs=1e-3)
    assert settling.reset_error_mv == pytest.approx(0.7, abs=1e-3)

    # Check the instants' order and that the window holds them
    instants = settling.instants
    assert settling.time[0] < instants["shs"] < instants["shr"] < instants["A1"] < instants["A2"] < settling.time[-1]
    assert instants["A2"] - instants["shs"] < 1.95e-6
    assert len(settling.hold_s) == len(settling.hold_r) == len(settling.time)


@pytest.mark.parametrize("change, message", [
    ("remove the waves", "waves.txt: no such waveform file"),
    ("remove the deck", "run.sp is missing"),
    ("title the deck at ss_cold", "title of a run at tt"),
    ("set vdd twice apart", "sets vdd to 2 values"),
    ("mark every fast row as after a change", "no steady fast row"),
    ("print the table twice", "settling table 2 times"),
    ("give row 9 another charge", "0 normal fast reads of row 9"),
])
def test_settling_fails_on_a_missing_or_garbled_input(tmp_path, settling_folder, change, message):
    print(f"reading a settling run after changes: {change}")
    folder = tmp_path / "tt"
    shutil.copytree(settling_folder, folder)
    log, deck = folder / "post.log", folder / "run.sp"
    if change == "remove the waves":
        (folder / "waves.txt").unlink()
    elif change == "remove the deck":
        deck.unlink()
    elif change == "title the deck at ss_cold":
        deck.write_text(deck.read_text().replace("* run at tt,", "* run at ss_cold,"))
    elif change == "set vdd twice apart":
        deck.write_text(deck.read_text() + ".param vdd=1.71\n")
    elif change == "mark every fast row as after a change":
        log.write_text("\n".join(line.replace("no", "yes") if " fast " in line else line for line in log.read_text().splitlines()))
    elif change == "print the table twice":
        log.write_text(log.read_text() * 2)
    elif change == "give row 9 another charge":
        lines = log.read_text().splitlines()
        lines = [line.replace("3.0000", "2.5000") if line.split()[:2] == ["9", "fast"] else line for line in lines]
        log.write_text("\n".join(lines))
    with pytest.raises(plots.RunError, match=message):
        plots.read_settling(folder)


# Run name

def _commit(root, *paths):
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    subprocess.run(["git", "-C", str(root), "add", *paths], check=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.name=datasheet test", "-c", "user.email=test@localhost",
                    "commit", "-q", "-m", "inputs"], check=True)
    return subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def test_run_is_named_after_the_commit_of_its_inputs(tmp_path):
    print("naming a run whose recorded inputs match the commit of its clone")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pixel.spice").write_text("* 3T pixel\n")
    commit = _commit(tmp_path, "cells/pixel.spice")
    digest = hashlib.sha256(b"* 3T pixel\n").hexdigest()
    run_folder = tmp_path / "build" / "signoff"
    write_report(run_folder, {"benches/lib/../../cells/pixel.spice": digest, "build/sequencer.vvp": "0" * 64,
                              "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice": "0" * 64})
    assert plots.run_name(run_folder) == commit

    # Fail a run whose input differs from the file at the commit
    write_report(run_folder, {"cells/pixel.spice": hashlib.sha256(b"* another pixel\n").hexdigest()})
    with pytest.raises(plots.RunError, match="cells/pixel.spice at commit .* is not the file that the run used"):
        plots.run_name(run_folder)


def test_run_outside_a_clone_needs_a_name(tmp_path):
    print("naming a run that lies in no git clone")
    write_report(tmp_path, {"cells/pixel.spice": "0" * 64})
    with pytest.raises(plots.RunError, match="name it with --name"):
        plots.run_name(tmp_path)


@pytest.mark.parametrize("inputs, label", [({plots.CORE_LAYOUT: "0" * 64, "cells/pixel.spice": "0" * 64}, "extracted core"),
                                           ({"cells/readout_core.spice": "0" * 64}, "schematic")])
def test_netlist_label_follows_the_core_layout(tmp_path, inputs, label):
    print(f"labelling a run with inputs {sorted(inputs)}")
    write_report(tmp_path, inputs)
    assert plots.netlist_label(tmp_path) == label


def test_netlist_label_fails_on_a_garbled_report(tmp_path):
    print("labelling a run whose report is not JSON")
    (tmp_path / "dulco").mkdir()
    (tmp_path / "dulco" / "report.json").write_text("{inputs")
    with pytest.raises(plots.RunError, match="no sign-off report"):
        plots.netlist_label(tmp_path)


# Whole script

def test_script_draws_every_plot(run_folder, tmp_path, capsys):
    print("drawing the plots of a small run")
    out = tmp_path / "plots"
    assert plots.main([str(run_folder), "--out", str(out), "--name", "small"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "captions name run small, extracted core" in printed
    for name in plots.PLOTS.values():
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_script_writes_nothing_after_a_bad_input(run_folder, tmp_path, capsys):
    print("drawing the plots of a small run that lacks one offset sample")
    shutil.rmtree(run_folder / "dulco" / "spec" / "offset" / "ff_hot_sample_2")
    out = tmp_path / "plots"
    assert plots.main([str(run_folder), "--out", str(out), "--name", "small"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "lacks ff_hot samples [2]" in error
    assert not out.exists()
