import pytest

import measure
from benches import ctrl

RUN = """\
ctrl_tb: case start-up hold
ctrl_tb: start-up hold    done, 1 accepted, 5 ignored, 3614 checks, failures 2
failures = 17
tb/apus_ctrl_tb.sv:350: $finish called at 2665460000 (1ps)
"""


# read_count

def test_read_count_takes_the_figure_line_only():
    assert ctrl.read_count(RUN, "failures") == 17
    assert ctrl.read_count("reset_unknowns = 0\nfailures = 3\n", "reset_unknowns") == 0
    assert ctrl.read_count("reset_unknowns = 0\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("text", [
    "",
    RUN.replace("failures = 17\n", ""),
    RUN + "failures = 17\n",
    RUN.replace("= 17", "= "),
    RUN.replace("= 17", "= x"),
    RUN.replace("= 17", "= -1"),
    RUN.replace("= 17", "= 1.5"),
    RUN.replace("= 17", "= 17 of 20"),
    RUN.replace("failures = 17", "failures_total = 17"),
    RUN.replace("failures = 17", "reset_unknowns = 17"),
])
def test_read_count_refuses(text):
    with pytest.raises(measure.MeasureError):
        ctrl.read_count(text, "failures")


# run_errors

def test_run_errors_finds_vvp_errors():
    text = "ctrl_tb: case random\nVVP error: stack overflow\nERROR: tb.sv:12: $fatal\nfailures = 0\n"
    assert ctrl.run_errors(text) == ["VVP error: stack overflow", "ERROR: tb.sv:12: $fatal"]


def test_run_errors_passes_failed_checks_to_the_count():
    assert ctrl.run_errors(RUN + "ctrl_tb: FAIL at 120 ns: break: sel 00000001\n") == []
