import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402
from report import ReportError, figures  # noqa: E402

CASES = ROOT / "tests/cases"


def reports(tmp_path, **replace):
    """The clean reports, with some files swapped for cases or dropped (None)."""
    folder = tmp_path / "reports"
    shutil.copytree(CASES / "flow_clean", folder)
    for name, case in replace.items():
        target = folder / f"{name}.rpt"
        if case is None:
            target.unlink()
        else:
            shutil.copy(CASES / case, target)
    return folder


def test_clean_flow_reports():
    values = figures(CASES / "flow_clean")
    assert values["setup_slack_ns"] == pytest.approx(7.70)
    assert values["hold_slack_ns"] == pytest.approx(0.15)
    assert values["setup_slack_slow_ns"] == pytest.approx(7.70)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.64)
    assert values["setup_slack_fast_ns"] == pytest.approx(9.20)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.15)
    assert values["violations"] == 0
    assert values["cells"] == 72
    assert values["cell_area_um2"] == pytest.approx(930.9)


def test_worst_corner_in_the_other_order(tmp_path):
    # Here the fast corner is worse in setup and the slow one in hold
    values = figures(reports(tmp_path, **{"6_final_checks": "flow_fast_first_checks.rpt"}))
    assert values["setup_slack_ns"] == pytest.approx(5.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.08)
    assert values["violations"] == 2


def test_route_and_electrical_violations_add_up(tmp_path):
    folder = reports(tmp_path, **{"5_route_drc": "flow_route_drc.rpt"})
    finish = folder / "6_finish.rpt"
    finish.write_text(finish.read_text().replace("max slew violation count 0", "max slew violation count 3")
                      .replace("max cap violation count 0", "max cap violation count 1"))
    assert figures(folder)["violations"] == 2 + 3 + 1


@pytest.mark.parametrize("missing", ["6_final_checks", "6_finish", "5_route_drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(ReportError):
        figures(reports(tmp_path, **{missing: None}))


@pytest.mark.parametrize("case", ["flow_no_fast_hold_checks.rpt", "flow_garbled_checks.rpt"])
def test_garbled_slack_report_fails(tmp_path, case):
    with pytest.raises(ReportError):
        figures(reports(tmp_path, **{"6_final_checks": case}))


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(ReportError):
        figures(reports(tmp_path, **{"5_route_drc": "flow_garbled_drc.rpt"}))


def test_finish_report_without_a_count_fails(tmp_path):
    folder = reports(tmp_path)
    finish = folder / "6_finish.rpt"
    finish.write_text(finish.read_text().replace("max fanout violation count 0\n", ""))
    with pytest.raises(ReportError):
        figures(folder)


def test_command_exits_non_zero_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["report.py", str(tmp_path)])
    assert report.main() == 1
    assert "violations" not in capsys.readouterr().out
