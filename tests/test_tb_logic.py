import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import harness  # noqa: E402
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def test_trim_ranges_hold_two_counts_either_way():
    registers = dict(P_TARGET=5850, I_TARGET=2900, REACH_MARGIN=12, WP=17, WI=15, TI=7)
    ranges = harness.trim_ranges(195, 100, registers)
    assert list(ranges["ptrims"]) == [14]
    assert ranges["saturations"] == {False}
    # at W = 2^13 one count is a sixteenth of the difference
    short = harness.trim_ranges(13, 100, dict(registers, WP=13))
    assert list(short["ptrims"]) == list(range(8, 18))
    # a difference that may read zero saturates
    assert harness.trim_ranges(1, 100, registers)["saturations"] == {True}
    assert True in harness.trim_ranges(195, 2, registers)["saturations"]


def test_decode_fields_in_order():
    word = 0
    fields = dict(EN=1, BANK=0b10011, PTRIM=0b00101, ITRIM=0b11000, NSEL=1, PFD_EN=0, PUMP_EN=1,
                  VI_SEL=0b10, CALP_UP=0, CALP_DN=1, CALI_UP=0)
    for name, width in harness.CONTROLS:
        word = word << width | fields[name]
    assert harness.decode(word) == fields
    assert harness.decode(1 << 23)["EN"] == 1 and harness.decode(1)["CALI_UP"] == 1


def case_with(mids):
    mids = mids + [mids[-1] - 1e8 * (k + 1) for k in range(32 - len(mids))]
    return {"vref": 0.72, "vi_lo": 0.3, "vi_mid": 0.6, "vi_hi": 0.9, "kp": 8e7,
            "bank_f_lo": [f - 3e7 for f in mids], "bank_f_mid": mids,
            "bank_f_hi": [f + 3e7 for f in mids]}


def test_nearest_codes_from_either_side():
    below = case_with([6.3e9, 6.19e9, 6.1e9])
    above = case_with([6.3e9, 6.21e9, 6.1e9])
    assert harness.nearest_codes(below, 31) == {1}
    assert harness.nearest_codes(above, 31) == {1}
    # a code inside the count resolution of the nearest counts as well
    close = case_with([6.3e9, 6.2011e9, 6.1989e9, 6.0e9])
    assert harness.nearest_codes(close, 31) == {1, 2}


def test_shifted_and_moved_cases():
    case = case_with([6.3e9, 6.2e9, 6.1e9])
    scaled = harness.shifted_case(case, 1.01)
    assert harness.mid_frequencies(scaled)[1] == pytest.approx(6.262e9, rel=1e-9)
    assert scaled["kp"] == pytest.approx(8.08e7)
    moved = harness.moved_code(case, 1, -5e6)
    mids = harness.mid_frequencies(moved)
    assert mids[1] == pytest.approx(6.195e9, rel=1e-9)
    assert mids[0] == pytest.approx(6.3e9, rel=1e-9)
    assert case["bank_f_mid"][1] == 6.2e9


RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="test_sugel_ctrl"/>
<testcase name="second" classname="test_sugel_ctrl"><failure message="no LOCK"/></testcase>
<testcase name="third" classname="test_sugel_ctrl"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_read_results_counts_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcome = logic_bench.read_results(path, ["first", "second", "third"])
    assert outcome == {"first": True, "second": False, "third": False}


def test_read_results_missing_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["first", "fourth"])


def test_read_results_garbled_or_absent_fails(tmp_path):
    path = tmp_path / "results.xml"
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["first"])
    path.write_text(RESULTS[:60])
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["first"])


def test_parse_reset_log():
    assert logic_bench.parse_reset_log("checks = 403\nreset_unknowns = 0\n") == 0
    assert logic_bench.parse_reset_log("unknown outputs 1x0\nchecks = 9\nreset_unknowns = 3\n") == 3
    for text in ("checks = 403\n", "reset_unknowns = 0\n", "checks = 0\nreset_unknowns = 0\n",
                 "checks = 4\nreset_unknowns = 0\nreset_unknowns = 1\n", "reset_unknowns = x\n"):
        with pytest.raises(BenchError):
            logic_bench.parse_reset_log(text)


def test_case_names_are_the_cocotb_tests():
    names = logic_bench.case_names()
    assert "cold_start_typical" in names and "reset_every_state" in names
    assert "cold_start" not in names and "railed" not in names
    assert len(names) == len(set(names))
