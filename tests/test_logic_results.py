# Logic bench result tests

from pathlib import Path

import pytest

from bench.logic import run

CASES = Path(__file__).parent / "cases"
RESULTS = (CASES / "logic_results.xml").read_text()
TALLY = (CASES / "logic_tally.jsonl").read_text()


def test_failures_sum_over_tests():
    assert run.failures(TALLY, RESULTS) == 5


def test_failures_ignore_record_order():
    reordered = "\n".join(reversed(TALLY.splitlines()))
    assert run.failures(reordered, RESULTS) == 5


def test_test_without_tally_is_a_crash():
    partial = "\n".join(line for line in TALLY.splitlines() if "override" not in line)
    with pytest.raises(ValueError, match="ended before its tally"):
        run.failures(partial, RESULTS)


def test_tallied_test_missing_from_results_fails():
    extra = TALLY + '{"test": "reset_mid_search", "checks": 54, "failures": 0}\n'
    with pytest.raises(ValueError, match="missing from the results"):
        run.failures(extra, RESULTS)


@pytest.mark.parametrize("line", [
    "failures 3",
    '{"test": "range_ends", "checks": 36}',
    '{"test": "range_ends", "checks": 3, "failures": 36}',
    '{"test": "range_ends", "checks": 36, "failures": -1}',
    '{"test": "range_ends", "checks": 0, "failures": 0}',
    '{"test": "range_ends", "checks": 36, "failures": 1.5}',
])
def test_garbled_tally_fails(line):
    lines = [entry for entry in TALLY.splitlines() if "range_ends" not in entry] + [line]
    with pytest.raises(ValueError):
        run.failures("\n".join(lines), RESULTS)


def test_duplicate_tally_fails():
    with pytest.raises(ValueError, match="twice"):
        run.failures(TALLY + TALLY, RESULTS)


def test_missing_or_garbled_results_fail():
    with pytest.raises(ValueError, match="cannot be read"):
        run.failures(TALLY, "")
    with pytest.raises(ValueError, match="cannot be read"):
        run.failures(TALLY, RESULTS[:len(RESULTS) // 2])
    with pytest.raises(ValueError, match="no test"):
        run.failures("", '<testsuites name="results"/>')


def test_skipped_test_fails():
    skipped = RESULTS.replace('sim_time_ns="30760.0"/>', 'sim_time_ns="30760.0"><skipped/></testcase>')
    assert skipped != RESULTS
    with pytest.raises(ValueError, match="skipped"):
        run.failures(TALLY, skipped)


def test_unknown_outputs_read_from_reset_test():
    text = "reset: every input and register bit starts unknown\nunknown_outputs 3\n"
    assert run.unknown_outputs(text) == 3


@pytest.mark.parametrize("text", ["", "reset: finished\n", "unknown_outputs three\n",
                                  "unknown_outputs 0\nunknown_outputs 0\n"])
def test_missing_or_garbled_reset_count_fails(text):
    with pytest.raises(ValueError):
        run.unknown_outputs(text)
