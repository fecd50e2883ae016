"""Decoder flow figure tests"""

import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "flow" / "figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SOURCE)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ROUTE_LOG = """\
detailed_route -output_drc 5_route_drc.rpt -verbose 1
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 6 violations.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 812 um.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_18_ net:_19_
\tbbox = (66.6200, 72.5600) - (66.8200, 72.7600) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_18_
\tbbox = (66.6200, 73.6000) - (66.8200, 73.7750) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_22_
\tbbox = (63.2600, 77.3800) - (63.4650, 77.5550) on Layer Metal2
"""

STA_LOG = """\
[INFO ORD-0030] Using 2 thread(s).
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def path_report(path_type, slack):
    """Return a one-path report_checks report with the given slack."""
    state = "MET" if slack >= 0 else "VIOLATED"
    arrival = 30.0 - slack if path_type == "max" else slack
    return f"""\
Startpoint: trim[1] (input port clocked by trim_budget)
Endpoint: mag[5] (output port clocked by trim_budget)
Path Group: trim_budget
Path Type: {path_type}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                                {arrival:.4f}   data arrival time
-------------------------------------------------------------------------------
                                {slack:.4f}   slack ({state})

"""


def write_run(folder, route_log=ROUTE_LOG, drc_report=DRC_REPORT, sta_log=STA_LOG,
              setup=(8.2236, 9.2526), hold=(0.4890, 0.2219)):
    """Write the inputs of one run and return the command line."""
    files = {
        "route.log": route_log,
        "drc.rpt": drc_report,
        "sta_slow.log": sta_log,
        "sta_fast.log": sta_log,
        "setup_slow.rpt": path_report("max", setup[0]),
        "setup_fast.rpt": path_report("max", setup[1]),
        "hold_slow.rpt": path_report("min", hold[0]),
        "hold_fast.rpt": path_report("min", hold[1]),
    }
    for name, text in files.items():
        if text is not None:
            (folder / name).write_text(text)
    return [
        "--route-log", str(folder / "route.log"),
        "--drc-report", str(folder / "drc.rpt"),
        "--antenna-log", str(folder / "sta_slow.log"),
        "--sta-log", f"slow={folder / 'sta_slow.log'}",
        "--sta-log", f"fast={folder / 'sta_fast.log'}",
        "--setup", f"slow={folder / 'setup_slow.rpt'}",
        "--setup", f"fast={folder / 'setup_fast.rpt'}",
        "--hold", f"slow={folder / 'hold_slow.rpt'}",
        "--hold", f"fast={folder / 'hold_fast.rpt'}",
    ]


def figure_lines(output):
    """Return the name = number lines of a run's output."""
    return [line for line in output.splitlines() if " = " in line]


def test_known_run(tmp_path, capsys):
    print("3 routing and 2 antenna violations, slow setup and fast hold worst")
    assert figures.main(write_run(tmp_path)) == 0
    assert figure_lines(capsys.readouterr().out) == [
        "violations = 5",
        "setup_slack_ns = 8.2236",
        "hold_slack_ns = 0.2219",
    ]


def test_clean_route(tmp_path, capsys):
    print("a clean route leaves an empty DRC report")
    route_log = ROUTE_LOG.replace("= 3.", "= 0.")
    sta_log = STA_LOG.replace("Found 2 net", "Found 0 net")
    assert figures.main(write_run(tmp_path, route_log=route_log, drc_report="", sta_log=sta_log)) == 0
    assert figure_lines(capsys.readouterr().out)[0] == "violations = 0"


def test_last_route_count():
    print("the last detailed route iteration counts, not the first or their sum")
    assert figures.route_violations(ROUTE_LOG) == 3
    assert figures.drc_markers(DRC_REPORT) == 3
    assert figures.antenna_violations(STA_LOG) == 2


@pytest.mark.parametrize("slack", [8.2236, -0.1234, 0.0])
def test_slack_sign(slack):
    print(f"a slack of {slack} ns reads back with its sign")
    assert figures.worst_slack(path_report("max", slack), "max") == slack


@pytest.mark.parametrize("setup, hold", [
    ((1.5, 0.7), (0.3, 0.9)),
    ((0.7, 1.5), (0.9, 0.3)),
    ((-0.2, 0.4), (0.1, -0.05)),
    ((0.4, -0.2), (-0.05, 0.1)),
])
def test_worst_corner(tmp_path, capsys, setup, hold):
    print(f"setup {setup} and hold {hold} give the smaller of each pair")
    assert figures.main(write_run(tmp_path, setup=setup, hold=hold)) == 0
    lines = figure_lines(capsys.readouterr().out)
    assert lines[1] == f"setup_slack_ns = {min(setup):.4f}"
    assert lines[2] == f"hold_slack_ns = {min(hold):.4f}"


def test_worst_path_in_report():
    print("the worst of several paths in one report is taken")
    report = path_report("min", 0.9) + path_report("min", 0.25) + path_report("min", 0.6)
    assert figures.worst_slack(report, "min") == 0.25


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    path_report("max", 1.0).replace("1.0000   slack", "1.O000   slack"),
    path_report("max", 1.0).replace("1.0000   slack", "nan   slack"),
    path_report("max", 1.0).replace("1.0000   slack", "inf   slack"),
    path_report("max", 1.0).replace("(MET)", "(VIOLATED)"),
    path_report("max", -1.0).replace("(VIOLATED)", "(MET)"),
    path_report("max", 1.0).replace("Path Type: max\n", ""),
])
def test_garbled_setup_report(report):
    print("a garbled or empty setup report fails")
    with pytest.raises(figures.FigureError):
        figures.worst_slack(report, "max")


def test_hold_report_as_setup():
    print("a hold report given as a setup report fails")
    with pytest.raises(figures.FigureError):
        figures.worst_slack(path_report("min", 0.5), "max")


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE_LOG.replace("= 3.", "= three."),
    ROUTE_LOG.replace("= 6.", "= six."),
])
def test_garbled_route_log(log):
    print("a route log without a final count fails")
    with pytest.raises(figures.FigureError):
        figures.route_violations(log)


def test_garbled_sta_log():
    print("a log without check_antennas or with unannotated drivers fails")
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(STA_LOG.replace("ANT-0002", "ANT-0003"))
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(STA_LOG + "[INFO ANT-0002] Found 2 net violations, 1 fixed.\n")
    with pytest.raises(figures.FigureError):
        figures.check_annotation(STA_LOG.replace("Found 0 unannotated", "Found 4 unannotated"))
    with pytest.raises(figures.FigureError):
        figures.check_annotation(STA_LOG.replace("Found 0 partially", "Lost 0 partially"))


@pytest.mark.parametrize("change", [
    {"drc_report": DRC_REPORT + DRC_REPORT},
    {"drc_report": "Short on Metal2\n"},
    {"drc_report": None},
    {"route_log": None},
    {"sta_log": None},
    {"sta_log": STA_LOG.replace("Found 2 net violations", "Found net violations")},
])
def test_failing_run(tmp_path, capsys, change):
    print(f"a run with {sorted(change)} missing or garbled fails and prints no figure")
    assert figures.main(write_run(tmp_path, **change)) != 0
    captured = capsys.readouterr()
    assert figure_lines(captured.out) == []
    assert "figures:" in captured.err


def test_missing_corner(tmp_path, capsys):
    print("a missing corner report fails")
    arguments = write_run(tmp_path)
    (tmp_path / "hold_fast.rpt").unlink()
    assert figures.main(arguments) != 0
    assert figure_lines(capsys.readouterr().out) == []


def test_no_slack_reports(tmp_path, capsys):
    print("a run given no setup or hold reports fails")
    arguments = write_run(tmp_path)
    with pytest.raises(figures.FigureError):
        figures.worst_over_corners([], "max")
    assert figures.main(arguments[:arguments.index("--setup")]) != 0
    assert figure_lines(capsys.readouterr().out) == []
