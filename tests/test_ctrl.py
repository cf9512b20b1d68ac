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


# read_sites

HEADER = "ctrl_tb: SITES 64, HOLD 1200, SETTLE 100, RELEASE 20, WAIT 30, RECORD 50, clock 100 ns\n"


def test_read_sites_takes_the_header_line():
    assert ctrl.read_sites(HEADER + RUN) == 64
    assert ctrl.read_sites("ctrl_reset_tb: SITES 8, 16 output bits\nreset_unknowns = 0\n") == 8


@pytest.mark.parametrize("text", [
    "",
    RUN,
    HEADER + HEADER + RUN,
    HEADER.replace("SITES 64", "SITES x") + RUN,
    HEADER.replace("SITES 64", "SITES -8") + RUN,
    HEADER.replace("SITES 64", "SITES 6.4") + RUN,
    HEADER.replace("SITES 64,", "SITES 64") + RUN,
    HEADER.replace("ctrl_tb:", "ctrl_tb: case") + RUN,
])
def test_read_sites_refuses(text):
    with pytest.raises(measure.MeasureError):
        ctrl.read_sites(text)


# read_defaults

HEAD = """\
module apus_ctrl #(
    parameter int SITES = 8,
    parameter int WAIT = 4000,
    parameter int RECORD = 10000,
    localparam int ADDR = (SITES > 1) ? $clog2(SITES) : 1
) (
"""


def test_read_defaults_takes_the_parameter_list():
    assert ctrl.read_defaults(HEAD, ["WAIT", "RECORD"]) == {"WAIT": 4000, "RECORD": 10000}
    assert ctrl.read_defaults("module m #(\n    parameter int WAIT = 30\n) ();\n", ["WAIT"]) == {"WAIT": 30}


@pytest.mark.parametrize("text", [
    "",
    HEAD.replace("WAIT", "WAITING"),
    HEAD.replace("    parameter int WAIT", "    // parameter int WAIT"),
    HEAD + "    parameter int WAIT = 5,\n",
    HEAD.replace("= 4000", "= 4_000"),
    HEAD.replace("= 4000", "= 'd4000"),
    HEAD.replace("= 4000", "= -1"),
    HEAD.replace("= 4000", "= SETTLE * 40"),
    HEAD.replace("= 4000", "="),
])
def test_read_defaults_refuses(text):
    with pytest.raises(measure.MeasureError):
        ctrl.read_defaults(text, ["WAIT", "RECORD"])


# read_sizes

def test_read_sizes_runs_both_without_the_option():
    assert ctrl.read_sizes([]) == [8, 64]


@pytest.mark.parametrize("arguments, sizes", [
    (["--sites", "64"], [64]),
    (["--sites", "8"], [8]),
    (["--sites=64"], [64]),
])
def test_read_sizes_takes_one_size(arguments, sizes):
    assert ctrl.read_sizes(arguments) == sizes


@pytest.mark.parametrize("arguments", [
    ["--sites"],
    ["--sites", ""],
    ["--sites", "16"],
    ["--sites", "6x"],
    ["--sites", "-64"],
    ["--sites", "64.0"],
    ["--sites", "64", "--sites", "8"],
    ["--sites", "64", "8"],
    ["--site", "64"],
    ["64"],
    ["--sites="],
])
def test_read_sizes_refuses(arguments):
    with pytest.raises(measure.MeasureError):
        ctrl.read_sizes(arguments)


# sum_counts

BENCH = {"failures": 3}
RESET = {"failures": 1, "reset_unknowns": 40}


@pytest.mark.parametrize("runs", [[BENCH, RESET], [RESET, BENCH]])
def test_sum_counts_adds_every_run_in_either_order(runs):
    assert ctrl.sum_counts(runs) == {"failures": 4, "reset_unknowns": 40}


def test_sum_counts_of_clean_runs():
    assert ctrl.sum_counts([{"failures": 0}, {"failures": 0, "reset_unknowns": 0}]) == {
        "failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("runs", [
    [],
    [BENCH],
    [BENCH, {"failures": 1}],
    [BENCH, dict(RESET, unknowns=2)],
])
def test_sum_counts_refuses(runs):
    with pytest.raises(measure.MeasureError):
        ctrl.sum_counts(runs)
