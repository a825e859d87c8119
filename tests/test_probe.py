import importlib.util
import json

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("layout_probe", ROOT / "scripts/layout_probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def row(name, active, side, drc="pass", lvs="pass", rings="pass"):
    box = db.DBox(0, 0, side, side) if side else None
    return name, active, box, drc, lvs, rings, "" if side else "no placement works"


def test_every_sizing_passing_passes():
    lines, failed = probe.table([row("probe-1", 500.0, 40.0), row("probe-2", 400.0, 30.0)])
    assert not failed and lines[-1] == "probe: PASS"
    assert "| probe-1 | 500.0 | 40.00 x 40.00 | 1600.0 | 3.20 | pass | pass | pass |" in lines


@pytest.mark.parametrize("check", ["drc", "lvs", "rings"])
@pytest.mark.parametrize("status", ["fail", "not run", "no report", "unreadable report"])
def test_a_check_not_passed_fails(check, status):
    lines, failed = probe.table([row("probe-1", 500.0, 40.0), row("probe-2", 400.0, 30.0, **{check: status})])
    assert failed and lines[-1] == "probe: FAIL"


def test_a_sizing_not_drawn_fails():
    lines, failed = probe.table([row("probe-1", 500.0, 40.0), row("probe-2", 400.0, None, "not run", "not run", "not run")])
    assert failed and "| probe-2 | 400.0 | not drawn: no placement works |" in lines[3]


def test_no_sizing_fails():
    assert probe.table([])[1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_in_both_orders(order):
    # 1600 / 500 = 3.2 against 900 / 200 = 4.5
    lines, _ = probe.table([row("probe-1", 500.0, 40.0), row("probe-2", 200.0, 30.0)][::order])
    assert "worst box / active area: 4.50 (probe-2)" in lines


def test_report_statuses(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"}}}))
    assert probe.statuses(path) == {"drc": "pass", "lvs": "fail"}
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    assert probe.statuses(path) == {"drc": "pass", "lvs": "not run"}


def test_missing_or_garbled_report_is_no_pass(tmp_path):
    assert probe.statuses(tmp_path / "none.json") == {"drc": "no report", "lvs": "no report"}
    (tmp_path / "garbled.json").write_text("{\"checks\": {\"drc\": ")
    assert probe.statuses(tmp_path / "garbled.json") == {"drc": "unreadable report", "lvs": "unreadable report"}
    (tmp_path / "odd.json").write_text("{\"checks\": {\"drc\": 3, \"lvs\": {}}}")
    assert set(probe.statuses(tmp_path / "odd.json").values()) == {"unreadable report"}


def test_draws_are_the_optimisers_first_generation():
    texts = probe.draws(3, 5)
    assert len(texts) == 3 and len(set(texts)) == 3
    assert texts == probe.draws(3, 5)
    assert all(text.startswith("# probe draw") and "[pair]" in text for text in texts)
