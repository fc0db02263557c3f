# ==============================================================================
# test_flop.py            Retime flop window, parsing and one real run
# ==============================================================================

import os
import pathlib

import pytest

from kilt import flop

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT  = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def log_of(values, extra=""):
    lines = ["Note: Starting dynamic gmin stepping", extra]
    lines += [f"flop_trial_{trial} = {value}" for trial, value in enumerate(values)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (1, 0, 3, 2)])
def test_the_worse_direction_is_kept(order):
    values = ["4.1534E-11", "4.0424E-11", "1.0994E-11", "-1.6249E-11"]
    swapped = [values[index] for index in order]
    setup, hold = flop.parse(log_of(swapped))
    assert setup == pytest.approx(41.534e-12)
    assert hold == pytest.approx(10.994e-12)


def test_a_search_that_never_passed_fails():
    with pytest.raises(flop.FlopError, match="never passed"):
        flop.parse(log_of(["4.1E-11", "none", "1.0E-11", "1.0E-11"]))


def test_a_missing_result_fails():
    with pytest.raises(flop.FlopError, match="flop_hold_fall_s"):
        flop.parse(log_of(["4.1E-11", "4.0E-11", "1.0E-11"]))


def test_a_result_at_the_search_bound_fails():
    with pytest.raises(flop.FlopError, match="outside"):
        flop.parse(log_of(["4.1E-11", "3.0E-10", "1.0E-11", "1.0E-11"]))


@pytest.mark.parametrize("failure", ["doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted",
                                     "Error: unknown subckt: retime_flop"])
def test_a_failed_run_fails(failure):
    with pytest.raises(flop.FlopError):
        flop.parse(log_of(["4.1E-11", "4.0E-11", "1.0E-11", "1.0E-11"], failure))


def test_missing_files_fail(tmp_path):
    with pytest.raises(flop.FlopError, match="no such file"):
        flop.measure_flop_window(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2)


# ------------------------------------------------------------------------------
# One run at tt
# ------------------------------------------------------------------------------
# The retime bench gives 43.1 ps setup and 8.5 ps hold at tt with its own
# loads; this fixture loads the flop as the lane does.

def test_window_at_tt(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {KIT}/cornerMOSlv.lib mos_tt",
        f".lib {KIT}/cornerRES.lib res_typ",
        f".lib {KIT}/cornerCAP.lib cap_typ",
        ".temp 25",
    ]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "blocks" / name).read_text()
                               for name in ("rx/retime_flop.sp", "clock/clock_split.sp", "rx/divider.sp")))
    environment = {name: os.environ.pop(name) for name in ["SPICE_USERINIT_DIR"] if name in os.environ}
    try:
        setup, hold = flop.measure_flop_window(header, netlist, tmp_path / "run", 1.2)
    finally:
        os.environ.update(environment)
    assert 30e-12 < setup < 60e-12
    assert 0 < hold < 20e-12
