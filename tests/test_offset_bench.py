# ==============================================================================
# test_offset_bench.py    Offset bench searches on a known comparator
# ==============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
DECK  = ROOT / "benches" / "comparator_offset.sp"
MODEL = ROOT / "tests" / "cases" / "offset_comparator.sp"


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

def run_bench(folder, set_offset=0.014, reset_offset=-0.002, code_step=0.005, lsb=0.003,
              trim_sign=1, reset_scale=1.0, stuck=0, model=MODEL):
    """Run the bench deck on the behavioural comparator; return its printed figures."""
    text = re.sub(r"(?m)^\.include .*$", "", DECK.read_text())
    known = (f".param vdd=1.2\n"
             f".param known_offset_set={set_offset} known_offset_reset={reset_offset}\n"
             f".param known_code_step={code_step} known_lsb={lsb}\n"
             f".param known_trim_sign={trim_sign} known_reset_scale={reset_scale}\n"
             f".param known_stuck={stuck}\n"
             f".include {model}\n")
    text = text.replace(".csparam vdd", known + ".csparam vdd", 1)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"(?im)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", log)}
    return done, log, figures


def figures_of(folder, **known):
    done, log, figures = run_bench(folder, **known)
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error", log), log[-2000:]
    return figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# The threshold is 5 mV a code (60 mV at code 12) and the trim 3 mV a step.
# With detector offsets of +14 and -2 mV the set detector flips past 4 steps
# down and the reset detector at once, so the trim is -2 steps (code 2) and
# both trip points sit 8 mV inside the threshold, centred at 0 mV. Trimming
# the set detector alone would leave +6 mV and the reset detector alone -6 mV.
# Trip points are good to half the 1 mV search step, so centres are held to
# 0.8 mV. The stand-in's front end has unit gain, so the trim's step and range
# are exact at its outputs and are held to 0.2 and 3 mV.

def test_detector_offsets_are_centred(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["set_steps"] == -4
    assert figures["reset_steps"] == 0
    assert figures["trim_code"] == 2
    assert figures["trim_steps"] == -2
    assert figures["cal_failed"] == 0
    assert figures["faults"] == 0
    assert figures["reflips"] == 0
    assert figures["centre_mv"] == pytest.approx(0.0, abs=0.8)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.8)
    assert figures["set_trip_mv"] == pytest.approx(52.0, abs=2.0)
    assert figures["reset_trip_mv"] == pytest.approx(-52.0, abs=2.0)
    assert figures["trim_step_mv"] == pytest.approx(3.0, abs=0.2)
    assert figures["trim_range_mv"] == pytest.approx(45.0, abs=3.0)
    assert figures["untrimmed_mv"] == pytest.approx(-6.0, abs=0.8)


def test_detector_offsets_swapped(tmp_path):
    figures = figures_of(tmp_path, set_offset=-0.002, reset_offset=0.014)
    assert figures["set_steps"] == 0
    assert figures["reset_steps"] == -4
    assert figures["trim_steps"] == -2
    assert figures["centre_mv"] == pytest.approx(0.0, abs=0.8)
    assert figures["set_trip_mv"] == pytest.approx(68.0, abs=2.0)
    assert figures["reset_trip_mv"] == pytest.approx(-68.0, abs=2.0)


# Offsets of +10 and +1 mV give flip results of -3 and 0 steps. Their mean is
# truncated toward zero to -1 step, which leaves -2.5 mV; rounding down would
# take -2 steps and leave +0.5 mV. The mirrored case must give the mirrored
# answer.

def test_odd_mean_truncates_toward_zero(tmp_path):
    figures = figures_of(tmp_path, set_offset=0.010, reset_offset=0.001)
    assert figures["set_steps"] == -3
    assert figures["reset_steps"] == 0
    assert figures["trim_code"] == 1
    assert figures["centre_mv"] == pytest.approx(-2.5, abs=0.8)
    assert figures["offset_mv"] == pytest.approx(2.5, abs=0.8)


def test_odd_mean_mirrored(tmp_path):
    figures = figures_of(tmp_path, set_offset=-0.010, reset_offset=-0.001)
    assert figures["set_steps"] == 3
    assert figures["reset_steps"] == 0
    assert figures["trim_code"] == 17
    assert figures["centre_mv"] == pytest.approx(2.5, abs=0.8)
    assert figures["untrimmed_mv"] == pytest.approx(5.5, abs=0.8)


# A 1.5 mV step turns the same offsets into -9 and +1 steps, a trim of -4
# steps and a centre of 0 mV again, so only the step and range figures tell
# the two apart.

def test_half_step_is_measured(tmp_path):
    figures = figures_of(tmp_path, lsb=0.0015)
    assert figures["set_steps"] == -9
    assert figures["reset_steps"] == 1
    assert figures["trim_steps"] == -4
    assert figures["centre_mv"] == pytest.approx(0.0, abs=0.8)
    assert figures["trim_step_mv"] == pytest.approx(1.5, abs=0.2)
    assert figures["trim_range_mv"] == pytest.approx(22.5, abs=3.0)
    assert figures["untrimmed_mv"] == pytest.approx(-6.0, abs=0.8)


# ------------------------------------------------------------------------------
# Sample faults
# ------------------------------------------------------------------------------

def test_offset_beyond_trim_range_fails_calibration(tmp_path):
    figures = figures_of(tmp_path, set_offset=0.060, reset_offset=0.060)
    assert figures["set_steps"] == -15
    assert figures["cal_failed"] == 1
    assert "offset_mv" not in figures


def test_trim_turned_the_wrong_way_fails(tmp_path):
    figures = figures_of(tmp_path, set_offset=0.010, reset_offset=0.004, trim_sign=-1)
    assert figures["cal_failed"] == 1
    assert figures["set_steps"] == -15
    assert "offset_mv" not in figures


def test_reflip_in_a_trip_slot_fails(tmp_path):
    figures = figures_of(tmp_path, reset_scale=0.1)
    assert figures["reflips"] > 0
    assert figures["faults"] > 0
    assert "offset_mv" not in figures


def test_threshold_beyond_search_span_fails(tmp_path):
    figures = figures_of(tmp_path, code_step=0.020)
    assert figures["faults"] > 0
    assert "offset_mv" not in figures


def test_output_stuck_between_levels_fails(tmp_path):
    figures = figures_of(tmp_path, stuck=1)
    assert figures["faults"] > 0
    assert "offset_mv" not in figures


def test_missing_comparator_prints_no_offset(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(re.sub(r"(?s)\.subckt comparator .*?\.ends comparator\n", "",
                              MODEL.read_text()))
    done, log, figures = run_bench(tmp_path, model=garbled)
    assert "offset_mv" not in figures
    assert done.returncode != 0 or re.search(r"(?im)error", log)
