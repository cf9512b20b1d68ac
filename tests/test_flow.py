import os

import pytest

from flow import run

DRC = """\
violation type: Metal Spacing
\tsrcs: net:site\\[2\\]
\tbbox = (46.9300, 20.1150) - (46.9900, 20.3450) on Layer met1
violation type: Short
\tsrcs: net:_053_ net:_062_
\tbbox = (72.3800, 34.1000) - (72.5200, 34.2400) on Layer met1
violation type: Short
\tsrcs: net:count\\[7\\] net:count\\[8\\]
\tbbox = (60.8800, 58.5300) - (61.0200, 58.7200) on Layer met1
"""

ROUTE_LOG = """\
    Completing 100% with 41 violations.
[INFO DRT-0199]   Number of violations = 41.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

STA_LOG = """\
Startpoint: rst_n (input port clocked by clk)
                             78.935   slack (MET)
sta_result setup_ns 76.8996 hold_ns 0.2386 unrouted 0 endpoints 65
"""


# count_drc

def test_count_drc_counts_each_violation():
    assert run.count_drc(DRC) == 3
    assert run.count_drc("") == 0


@pytest.mark.parametrize("text", [
    DRC.replace("violation type: Short\n", "", 1),
    DRC.rsplit("\t", 1)[0],
    DRC + "Total violations: 3\n",
    DRC.replace("\tbbox", "bbox"),
])
def test_count_drc_refuses_a_garbled_report(text):
    with pytest.raises(run.FlowError):
        run.count_drc(text)


# route and antenna counts

def test_counts_take_the_last_pass():
    assert run.route_violations(ROUTE_LOG) == 3
    assert run.antenna_violations(ROUTE_LOG) == 2


@pytest.mark.parametrize("function", [run.route_violations, run.antenna_violations])
def test_counts_refuse_a_log_without_them(function):
    with pytest.raises(run.FlowError):
        function("[INFO DRT-0198] Complete detail routing.\n")


# read_sta_result

def test_read_sta_result():
    assert run.read_sta_result(STA_LOG) == {"setup_ns": 76.8996, "hold_ns": 0.2386, "unrouted": 0, "endpoints": 65}
    negative = run.read_sta_result(STA_LOG.replace("hold_ns 0.2386", "hold_ns -0.0125"))
    assert negative["hold_ns"] == -0.0125


@pytest.mark.parametrize("text", [
    "",
    STA_LOG.replace("sta_result", "sta result"),
    STA_LOG + STA_LOG.splitlines()[-1] + "\n",
    STA_LOG.replace("76.8996", "76.8996ns"),
    STA_LOG.replace("0.2386", "nan"),
    STA_LOG.replace("76.8996", "1e+30"),
    STA_LOG.replace("0.2386", "-1e+30"),
    STA_LOG.replace("endpoints 65", "endpoints 0"),
    STA_LOG.replace("unrouted 0", "unrouted x"),
])
def test_read_sta_result_refuses(text):
    with pytest.raises(run.FlowError):
        run.read_sta_result(text)


# combine

SLOW = {"setup_ns": 12.5, "hold_ns": 0.8, "unrouted": 0, "endpoints": 65}
FAST = {"setup_ns": 40.0, "hold_ns": 0.2, "unrouted": 1, "endpoints": 65}


@pytest.mark.parametrize("corners", [{"slow": SLOW, "fast": FAST}, {"fast": FAST, "slow": SLOW}])
def test_combine_takes_the_worse_corner_in_either_order(corners):
    assert run.combine(4, 2, corners) == {"violations": 7, "setup_slack_ns": 12.5, "hold_slack_ns": 0.2}


def test_combine_swapped_corners():
    slow = dict(SLOW, hold_ns=0.1)
    fast = dict(FAST, setup_ns=5.0)
    assert run.combine(0, 0, {"slow": slow, "fast": fast}) == {
        "violations": 1, "setup_slack_ns": 5.0, "hold_slack_ns": 0.1}


def test_combine_refuses_no_corner():
    with pytest.raises(run.FlowError):
        run.combine(0, 0, {})


# read_sites and the runs

def test_read_sites_defaults_to_the_product():
    assert run.read_sites([]) == 8


@pytest.mark.parametrize("arguments, sites", [
    (["--sites", "64"], 64),
    (["--sites", "8"], 8),
    (["--sites=64"], 64),
])
def test_read_sites_takes_one_size(arguments, sites):
    assert run.read_sites(arguments) == sites


@pytest.mark.parametrize("arguments", [
    ["--sites"],
    ["--sites", ""],
    ["--sites", "16"],
    ["--sites", "6x"],
    ["--sites", "-64"],
    ["--sites", "64", "8"],
    ["--sites", "64", "--sites", "8"],
    ["--site", "64"],
    ["64"],
])
def test_read_sites_refuses(arguments):
    with pytest.raises(run.FlowError):
        run.read_sites(arguments)


def test_each_size_has_its_own_folder_and_configuration():
    work, config = run.RUNS[8]
    assert (os.path.basename(work), os.path.basename(config)) == ("flow", "config.mk")
    work, config = run.RUNS[64]
    assert (os.path.basename(work), os.path.basename(config)) == ("flow64", "config64.mk")
    assert os.path.isfile(run.RUNS[8][1]) and os.path.isfile(run.RUNS[64][1])
