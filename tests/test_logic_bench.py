import pytest

from ostrel.cocotb_results import ResultsError, case_results, unknown_outputs

RESULTS = """<?xml version='1.0' encoding='UTF-8'?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <property name="random_seed" value="1" />
    <testcase name="cold_start_at_20_slow" classname="test_search" time="9.1" />
    <testcase name="phase_step_while_locked_fast" classname="test_search" time="4.2">
      <failure error_type="AssertionError" error_msg="lock dropped on a phase step&#10;assert False" />
    </testcase>
    <testcase name="word_beyond_every_band_fast" classname="test_search" time="0">
      <skipped />
    </testcase>
    <testcase name="outputs_known_through_reset" classname="test_reset" time="0.1">
      <failure error_type="AssertionError" error_msg="unknown outputs: locked, slip&#10;assert 0" />
    </testcase>
    <testcase name="outputs_known_through_reset_into_search" classname="test_reset" time="0.1">
      <failure error_type="AssertionError" error_msg="unknown outputs: cal_failed, slip" />
    </testcase>
  </testsuite>
</testsuites>
"""


@pytest.fixture
def results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    return path


def test_pass_and_fail(results):
    verdicts = case_results(results, ["phase_step_while_locked_fast", "cold_start_at_20_slow"])
    assert verdicts == {"phase_step_while_locked_fast": 1, "cold_start_at_20_slow": 0}


def test_skipped_and_absent_cases_did_not_run(results):
    verdicts = case_results(results, ["word_beyond_every_band_fast", "count_of_a_low_dco_in_search_slow"])
    assert verdicts == {"word_beyond_every_band_fast": None, "count_of_a_low_dco_in_search_slow": None}


def test_worst_run_of_a_repeated_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a" /><testcase name="a"><failure /></testcase>'
                    '<testcase name="b" /></testsuite></testsuites>')
    assert case_results(path, ["b", "a"]) == {"b": 0, "a": 1}


def test_unknown_outputs_from_both_reset_cases(results):
    names = ["outputs_known_through_reset", "outputs_known_through_reset_into_search"]
    assert unknown_outputs(results, names) == {"locked", "slip", "cal_failed"}
    assert unknown_outputs(results, ["phase_step_while_locked_fast"]) == set()


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError, match="no results file"):
        case_results(tmp_path / "results.xml", ["cold_start_at_20_slow"])


@pytest.mark.parametrize("text", [RESULTS[: len(RESULTS) // 2], "", "cases = 13\n",
                                  "<html><body>results</body></html>",
                                  "<testsuites><testsuite><testcase /></testsuite></testsuites>"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(ResultsError):
        case_results(path, ["cold_start_at_20_slow"])
