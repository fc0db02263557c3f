# ==============================================================================
# test_offset_bench.py    Offset bench search on a known comparator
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

def run_bench(folder, offset=0.010, threshold=0.080, lsb=0.003, trim_sign=1, stuck=0):
    """Run the bench deck on the behavioural comparator; return its printed figures."""
    text = re.sub(r"(?m)^\.include .*$", "", DECK.read_text())
    known = (f".param vdd=1.2\n"
             f".param known_offset={offset} known_threshold={threshold} known_lsb={lsb}\n"
             f".param known_trim_sign={trim_sign} known_stuck={stuck}\n"
             f".include {MODEL}\n")
    text = text.replace(".csparam vdd", known + ".csparam vdd", 1)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error", log), log[-2000:]
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", log)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# With a 3 mV step, +10 mV is trimmed by -9 mV to +1 mV, and the centre of the
# trip points is then -1 mV at the input, with the trip points near 79 and
# -81 mV. Each trip point is good to half the 1 mV search step, so centres
# are held to 0.8 mV.

def test_positive_offset(tmp_path):
    figures = run_bench(tmp_path, offset=0.010)
    assert figures["trim_code"] == 3
    assert figures["trim_steps"] == -3
    assert figures["cal_failed"] == 0
    assert figures["trim_ends_ok"] == 1
    assert figures["faults"] == 0
    assert figures["centre_mv"] == pytest.approx(-1.0, abs=0.8)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.8)
    assert figures["set_trip_mv"] == pytest.approx(79.0, abs=1.5)
    assert figures["reset_trip_mv"] == pytest.approx(-81.0, abs=1.5)


def test_negative_offset(tmp_path):
    figures = run_bench(tmp_path, offset=-0.010)
    assert figures["trim_code"] == 19
    assert figures["trim_steps"] == 3
    assert figures["centre_mv"] == pytest.approx(1.0, abs=0.8)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.8)


def test_residual_centre_keeps_its_sign(tmp_path):
    figures = run_bench(tmp_path, offset=0.0065, lsb=0.006)
    assert figures["trim_code"] == 1
    assert figures["centre_mv"] == pytest.approx(-0.5, abs=0.8)
    figures = run_bench(tmp_path, offset=-0.0040, lsb=0.012)
    assert figures["trim_code"] == 16
    assert figures["centre_mv"] == pytest.approx(4.0, abs=0.8)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.8)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_offset_beyond_trim_range_fails_calibration(tmp_path):
    figures = run_bench(tmp_path, offset=0.060)
    assert figures["trim_code"] == 15
    assert figures["cal_failed"] == 1
    assert figures["trim_ends_ok"] == 0
    assert figures["centre_mv"] == pytest.approx(-15.0, abs=0.8)
    assert "offset_mv" not in figures


def test_trim_turned_the_wrong_way_fails_calibration(tmp_path):
    figures = run_bench(tmp_path, offset=0.010, trim_sign=-1)
    assert figures["cal_failed"] == 1
    assert figures["trim_ends_ok"] == 0
    assert "offset_mv" not in figures


def test_threshold_beyond_search_span_fails(tmp_path):
    figures = run_bench(tmp_path, threshold=0.300)
    assert figures["faults"] > 0
    assert "offset_mv" not in figures


def test_output_stuck_between_levels_fails(tmp_path):
    figures = run_bench(tmp_path, stuck=1)
    assert figures["faults"] > 0
    assert "offset_mv" not in figures
