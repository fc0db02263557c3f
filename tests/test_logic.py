# ==============================================================================
# test_logic.py           Logic runner: output parsing, tables and wake runs
# ==============================================================================

import shutil

import pytest

from kilt import logic

WAKE_OUTPUT = """\
case cold pass
case idle pass
wake cold_wake=828 idle_wake=43 th_data=22 th_clock=22 os_data=3 os_clock=18 deskew=30 range_end=0
done failures=0
"""

BENCH_OUTPUT = """\
case open_data_0 pass
case tail_clock fail clock threshold 5 is in clock mode 2
done failures=1
"""

icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                            reason="Icarus Verilog is not installed")


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def test_wake_output_parses_to_its_figures():
    output = logic.parse_output(WAKE_OUTPUT)
    assert output.cases == [("cold", True, ""), ("idle", True, "")]
    assert output.wake == {"cold_wake": 828, "idle_wake": 43, "th_data": 22, "th_clock": 22,
                           "os_data": 3, "os_clock": 18, "deskew": 30, "range_end": 0}
    assert output.reset_unknowns is None


def test_failed_case_keeps_its_reason():
    output = logic.parse_output(BENCH_OUTPUT)
    assert output.cases[1] == ("tail_clock", False, "clock threshold 5 is in clock mode 2")


def test_reset_count_and_unknown_names_parse():
    output = logic.parse_output("unknown d[2]\nunknown trained[0]\nreset unknown_bits=2\ndone failures=0\n")
    assert output.reset_unknowns == 2


def test_trace_lines_parse_in_order():
    text = ("trace clock=1 state=0 th_data=0 th_clock=0 deskew=32 os_data=0 os_clock=0 errors=0\n"
            "trace clock=2 state=6 th_data=22 th_clock=22 deskew=40 os_data=3 os_clock=18 errors=5\n"
            + WAKE_OUTPUT)
    output = logic.parse_output(text)
    assert [point["clock"] for point in output.trace] == [1, 2]
    assert output.trace[1]["errors"] == 5 and output.trace[1]["deskew"] == 40


@pytest.mark.parametrize("broken", [
    WAKE_OUTPUT.replace("done failures=0\n", ""),                          # run cut short
    WAKE_OUTPUT.replace("case idle pass", "case idle maybe"),              # garbled verdict
    WAKE_OUTPUT.replace("case idle pass", "case idle fail"),               # failure without a reason
    WAKE_OUTPUT.replace("th_data=22", "th_data=twenty"),                   # garbled figure
    WAKE_OUTPUT.replace("deskew=30", "deskew=30 extra"),                   # trailing text
    WAKE_OUTPUT.replace("done failures=0", "done failures=1"),             # count disagrees
    "case cold pass\nsurprise line\ndone failures=0\n",                    # unknown line
    "reset unknown_bits=\ndone failures=0\n",                              # empty count
    "",                                                                    # nothing at all
])
def test_garbled_or_missing_lines_fail(broken):
    with pytest.raises(logic.ParseError):
        logic.parse_output(broken)


def test_testbench_error_line_fails():
    with pytest.raises(logic.LogicError, match="was not read"):
        logic.parse_output("error table /x/lane.hex was not read\ndone failures=0\n")


# ------------------------------------------------------------------------------
# Lane tables
# ------------------------------------------------------------------------------

def test_trim_sign_follows_the_comparator_pins():
    # os4 = 1 adds the magnitude, os4 = 0 subtracts it; LSB 3 mV
    assert logic.Lane.cal_out(10.0, 0b00000) == 1
    assert logic.Lane.cal_out(10.0, 0b00011) == 1          # 10 - 9 mV
    assert logic.Lane.cal_out(10.0, 0b00100) == 0          # 10 - 12 mV
    assert logic.Lane.cal_out(-7.0, 0b10010) == 0          # -7 + 6 mV
    assert logic.Lane.cal_out(-7.0, 0b10011) == 1          # -7 + 9 mV


def test_development_lane_shapes():
    lane = logic.DEVELOPMENT["tt_long"]
    assert lane.data_ok(22, 30) == 1 and lane.data_ok(13, 30) == 0 and lane.data_ok(31, 30) == 0
    assert lane.data_ok(22, 8) == 1 and lane.data_ok(22, 53) == 0
    assert [lane.clock_mode(th) for th in (11, 12, 43, 44)] == [2, 1, 1, 0]
    assert logic.DEVELOPMENT["short_top"].data_ok(63, 32) == 1


def test_committed_development_tables_match_their_generator(tmp_path):
    for written in logic.write_development_tables(tmp_path):
        committed = logic.CASE_TABLES / written.name
        assert committed.read_text() == written.read_text(), f"{committed.name} differs; run python -m kilt.logic cases"


def test_table_reads_back_by_section():
    values = logic.read_table(logic.case_table("tt_long"))
    assert values[22 * 64 + 30] == 1 and values[13 * 64 + 30] == 0
    assert values[0x1000 + 44] == 0 and values[0x1000 + 12] == 1 and values[0x1000 + 11] == 2
    assert values[0x1080:0x1084] == [16, 4, 7, 0]


def test_bad_or_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read_table(tmp_path / "lane_tt_long.hex")
    bad = tmp_path / "bad.hex"
    bad.write_text("// bad\n@0000\n0 1 zz\n")
    with pytest.raises(logic.LogicError, match="bad entry"):
        logic.read_table(bad)


def test_corner_tables_need_all_six_once_one_is_there(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL_TABLES", tmp_path)
    tables, from_model = logic.corner_tables()
    assert not from_model and tables[("slow", "short")] == logic.case_table("slow_short")
    (tmp_path / "lane_tt_long.hex").write_text("// one table\n")
    with pytest.raises(logic.LogicError, match="lane_tt_short.hex"):
        logic.corner_tables()


# ------------------------------------------------------------------------------
# Wake runner
# ------------------------------------------------------------------------------

def test_run_wake_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="not installed"):
        logic.run_wake(logic.case_table("tt_long"), "long", tmp_path)


def test_run_wake_rejects_a_missing_table_or_channel(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        logic.run_wake(tmp_path / "lane_tt_long.hex", "long", tmp_path)
    with pytest.raises(RuntimeError, match="channel"):
        logic.run_wake(logic.case_table("tt_long"), "medium", tmp_path)


@icarus
def test_run_wake_finds_the_table_codes(tmp_path):
    # The table's clock loses edges from code 44, so the clock threshold is 22;
    # +10 mV and -7 mV of offset give trims 3 ({0,0011}) and 18 ({1,0010}).
    wake = logic.run_wake(logic.case_table("tt_long"), "long", tmp_path)
    assert wake["th_clock"] == 22
    assert wake["os_data"] == 3 and wake["os_clock"] == 18
    assert logic.DEVELOPMENT["tt_long"].data_ok(wake["th_data"], wake["deskew"]) == 1
    assert 0 < wake["idle_wake"] < wake["cold_wake"] <= 4096


@icarus
def test_run_wake_that_never_trains_fails(tmp_path):
    with pytest.raises(RuntimeError, match="did not wake"):
        logic.run_wake(logic.case_table("offset_range"), "long", tmp_path)
