# ==============================================================================
# test_crossed.py         Crossed corners from the locked ones
# ==============================================================================
import tomllib

import pytest

from kilt import crossed

SLOW = {"name": "slow", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs",
        "hbt": "wcs", "params": {"rs_tm1": 0.021, "rs_tm2": 0.0145}}
FAST = {"name": "fast", "process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs",
        "hbt": "bcs", "params": {"rs_tm1": 0.015, "rs_tm2": 0.0075}}
TT   = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "params": {"rs_tm1": 0.018}}


def by_name(corners):
    return {corner["name"]: corner for corner in corners}


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_each_crossing_takes_one_condition_from_the_other_corner():
    corners = by_name(crossed.crossings([TT, SLOW, FAST]))
    assert list(corners) == ["slow_cold", "fast_hot", "ss_bcs", "ff_wcs"]
    assert corners["slow_cold"] == dict(SLOW, name="slow_cold", temp=-40)
    assert corners["fast_hot"] == dict(FAST, name="fast_hot", temp=125, vdd=1.14)
    assert corners["ss_bcs"] == dict(SLOW, name="ss_bcs", res="bcs", cap="bcs", hbt="bcs",
                                     params={"rs_tm1": 0.015, "rs_tm2": 0.0075})
    assert corners["ff_wcs"] == dict(FAST, name="ff_wcs", res="wcs", cap="wcs", hbt="wcs",
                                     params={"rs_tm1": 0.021, "rs_tm2": 0.0145})


def test_the_order_of_the_locked_corners_does_not_matter():
    assert crossed.crossings([FAST, SLOW, TT]) == crossed.crossings([TT, SLOW, FAST])


def test_the_locked_corners_are_left_as_they_were():
    slow, fast = dict(SLOW), dict(FAST)
    crossed.crossings([slow, fast])
    assert slow == SLOW and fast == FAST


def test_a_missing_corner_fails():
    with pytest.raises(ValueError, match="fast"):
        crossed.crossings([TT, SLOW])


def test_a_corner_without_its_passives_fails():
    bare = {key: item for key, item in SLOW.items() if key != "hbt"}
    with pytest.raises(ValueError, match="hbt"):
        crossed.crossings([bare, FAST])


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_the_configuration_reads_back_as_written():
    corners = crossed.crossings([SLOW, FAST])
    text = crossed.configuration(corners)
    assert tomllib.loads(text) == {"include": "signoff/lane.toml", "corner": corners}


def test_the_locked_file_gives_four_crossings():
    with open(crossed.ROOT / crossed.LIMITS, "rb") as handle:
        corners = crossed.crossings(tomllib.load(handle)["corner"])
    assert [(corner["process"], corner["vdd"], corner["temp"], corner["res"]) for corner in corners] == [
        ("ss", 1.14, -40, "wcs"), ("ff", 1.14, 125, "bcs"), ("ss", 1.14, 125, "bcs"),
        ("ff", 1.26, -40, "wcs")]


def test_an_unknown_crossing_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossed.main(["--corner", "tt_cold", "--out", str(tmp_path)])
    assert not (tmp_path / "lane_crossed.toml").exists()
