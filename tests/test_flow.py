import json

import pytest

from lansi import flow
from lansi.flow import ReportError

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.31e-06   2.79e-07   9.02e-08   7.68e-06  68.6%
Combinational          6.51e-07   6.27e-07   1.06e-07   1.38e-06  12.4%
Clock                  1.09e-06   1.03e-06   1.63e-08   2.13e-06  19.0%
----------------------------------------------------------------
Total                  9.05e-06   1.93e-06   2.12e-07   {total}   100.0%
                          80.8%      17.3%       1.9%
"""


def corners_text(slow=(3.8389, 0.3694), fast=(4.5248, 0.0943), power=(1.12e-05, 1.69e-05)):
    lines = []
    for name, (setup, hold) in (("slow", slow), ("fast", fast)):
        lines += [f"corner {name}", f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"]
    text = "\n".join(lines) + "\n"
    for name, total in zip(("slow", "fast"), power):
        text += f"power {name}\n" + POWER.format(total=f"{total:.2e}")
    return text


def write_run(folder, corners=None, drc="", route_errors=0, setup=3.8389, hold=0.0943):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corners.rpt").write_text(corners_text() if corners is None else corners)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route_errors}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__design__instance__count__stdcell": 230,
        "finish__design__instance__area__stdcell": 3815.68,
        "finish__design__core__area": 10679.6,
    }))
    return reports, logs


def test_known_run(tmp_path):
    result = flow.figures(*write_run(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(3.8389)
    assert result["hold_slack_ns"] == pytest.approx(0.0943)
    assert result["route_violations"] == 0
    assert result["power_slow_uw"] == pytest.approx(11.2)
    assert result["power_fast_uw"] == pytest.approx(16.9)
    assert result["cells"] == 230


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((-1.5, 0.3), (2.0, 0.1), -1.5, 0.1),
    ((2.0, 0.1), (-1.5, 0.3), -1.5, 0.1),
])
def test_worst_of_both_corners(tmp_path, slow, fast, setup, hold):
    reports, logs = write_run(tmp_path, corners_text(slow, fast), setup=setup, hold=hold)
    result = flow.figures(reports, logs)
    assert result["setup_slack_ns"] == setup
    assert result["hold_slack_ns"] == hold


def test_flow_metric_must_agree(tmp_path):
    with pytest.raises(ReportError, match="setup__ws"):
        flow.figures(*write_run(tmp_path, setup=2.0))


def test_route_violations_counted(tmp_path):
    drc = "violation type: Short\n\tsrcs: net1 net2\n" * 3
    result = flow.figures(*write_run(tmp_path, drc=drc, route_errors=3))
    assert result["route_violations"] == 3


def test_route_report_against_metrics(tmp_path):
    with pytest.raises(ReportError, match="violations listed"):
        flow.figures(*write_run(tmp_path, drc="violation type: Short\n", route_errors=0))


@pytest.mark.parametrize("text, message", [
    (corners_text().replace("corner fast\n", ""), "unexpected line|twice"),
    (corners_text().replace("hold_slack_ns 0.3694\n", ""), "no hold figure for corner slow"),
    (corners_text().replace("power fast\n", "").split("Total")[0], "no power"),
    (corners_text().replace("4.5248", "nan"), "not a finite number"),
    (corners_text().replace("4.5248", "4.5x"), "not a number"),
    ("", "no setup figure"),
])
def test_garbled_corner_report(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        flow.figures(*write_run(tmp_path, corners=text))


@pytest.mark.parametrize("name", ["reports/6_corners.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.json",
                                  "logs/6_report.json"])
def test_missing_report(tmp_path, name):
    reports, logs = write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ReportError, match="missing"):
        flow.figures(reports, logs)


def test_garbled_metrics(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "6_report.json").write_text("{not json")
    with pytest.raises(ReportError, match="metrics"):
        flow.figures(reports, logs)


def test_main_fails_on_missing_folder(tmp_path, capsys):
    assert flow.main([str(tmp_path / "none"), str(tmp_path / "none")]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_check_fails_on_negative_slack(tmp_path, capsys):
    reports, logs = write_run(tmp_path, corners_text((-0.2, 0.3), (1.0, 0.1)), setup=-0.2, hold=0.1)
    assert flow.main([str(reports), str(logs)]) == 0
    assert "setup_slack_ns = -0.2" in capsys.readouterr().out
    assert flow.main(["--check", str(reports), str(logs)]) == 1
