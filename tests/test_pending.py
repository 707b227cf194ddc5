import json
import shutil
from pathlib import Path

import pytest

from dhara import pending

CASES = Path(__file__).resolve().parent / "cases" / "pending"
NOTES = json.loads((CASES / "report.json").read_text())["checks"]["spec"]["notes"]
OFFSET_MISSED, RATIO_MET, BUDGET_UNMEASURED, OTHER = NOTES
RATIO_MISSED = "stretch row ratio_mc, missed: 0.3125 % (at least -0.25, at most 0.25) at tt, 3sigma of 30 samples"
OFFSET_MET = "stretch row offset_mc, met: 2.31 mV (at least -3, at most 3) at tt, 3sigma of 30 samples"
LISTED = "stretch:demo:offset_mc               4.64 mV at 3 sigma over 30 samples against 3 mV"
UNBUILT = "unbuilt:cell:caparray                the array is not built yet, so ratio_budget is not measured"


def project(tmp_path, notes=None, rows=None, report=None):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    (tmp_path / "signoff" / "pending").write_text(
        (CASES / "pending").read_text() if rows is None else "\n".join(rows) + "\n")
    folder = tmp_path / "build" / "signoff" / "demo"
    folder.mkdir(parents=True)
    data = json.loads((CASES / "report.json").read_text())
    if notes is not None:
        data["checks"]["spec"]["notes"] = notes
    (folder / "report.json").write_text(report if report is not None else json.dumps(data))
    return tmp_path


def faults(tmp_path, **kwargs):
    return pending.check(project(tmp_path, **kwargs), designs=["demo"])


def test_clean_case_passes(tmp_path):
    assert faults(tmp_path) == []


def test_main_exit_status(tmp_path):
    root = project(tmp_path, rows=[UNBUILT])
    assert pending.main(["--root", str(root), "demo"]) == 1
    (root / "signoff" / "pending").write_text((CASES / "pending").read_text())
    assert pending.main(["--root", str(root), "demo"]) == 0


@pytest.mark.parametrize("notes", [
    [OFFSET_MET, RATIO_MISSED, BUDGET_UNMEASURED],
    [RATIO_MISSED, OFFSET_MET, BUDGET_UNMEASURED],
    [BUDGET_UNMEASURED, OFFSET_MET, RATIO_MISSED],
])
def test_missed_row_not_listed_fails(tmp_path, notes):
    found = faults(tmp_path, notes=notes, rows=[UNBUILT])
    assert len(found) == 1 and "ratio_mc missed" in found[0] and "stretch:demo:ratio_mc" in found[0]


@pytest.mark.parametrize("notes", [
    [OFFSET_MISSED, RATIO_MET, BUDGET_UNMEASURED],
    [RATIO_MET, OFFSET_MISSED, BUDGET_UNMEASURED],
])
def test_missed_first_row_not_listed_fails(tmp_path, notes):
    found = faults(tmp_path, notes=notes, rows=[UNBUILT])
    assert len(found) == 1 and "offset_mc missed" in found[0]


RATIO_LISTED = "stretch:demo:ratio_mc                0.312 % at 3 sigma against 0.25 %"


@pytest.mark.parametrize("notes, met", [
    ([OFFSET_MET, RATIO_MISSED, BUDGET_UNMEASURED], "offset_mc"),
    ([RATIO_MISSED, OFFSET_MET, BUDGET_UNMEASURED], "offset_mc"),
    ([OFFSET_MISSED, RATIO_MET, BUDGET_UNMEASURED], "ratio_mc"),
    ([RATIO_MET, OFFSET_MISSED, BUDGET_UNMEASURED], "ratio_mc"),
])
def test_listed_row_met_fails(tmp_path, notes, met):
    found = faults(tmp_path, notes=notes, rows=[LISTED, RATIO_LISTED, UNBUILT])
    assert len(found) == 1 and f"{met} is listed" in found[0] and "says met" in found[0]


def test_both_rows_missed_and_listed_pass(tmp_path):
    assert faults(tmp_path, notes=[OFFSET_MISSED, RATIO_MISSED, BUDGET_UNMEASURED],
                  rows=[RATIO_LISTED, LISTED, UNBUILT]) == []


def test_reason_without_the_figure_fails(tmp_path):
    stale = "stretch:demo:offset_mc               4.21 mV at 3 sigma over 120 samples"
    found = faults(tmp_path, rows=[stale, UNBUILT])
    assert len(found) == 1 and "4.64" in found[0]


@pytest.mark.parametrize("figure", ["14.64 mV", "4.641 mV", "4.6 mV"])
def test_reason_with_another_number_fails(tmp_path, figure):
    found = faults(tmp_path, rows=[f"stretch:demo:offset_mc               {figure} at 3 sigma", UNBUILT])
    assert len(found) == 1 and "does not give the figure 4.64" in found[0]


def test_reason_keeps_trailing_zeros(tmp_path):
    notes = [OFFSET_MISSED.replace("4.642074", "3.1"), RATIO_MET, BUDGET_UNMEASURED]
    assert faults(tmp_path, notes=notes, rows=["stretch:demo:offset_mc  3.10 mV", UNBUILT]) == []
    assert faults(tmp_path / "short", notes=notes, rows=["stretch:demo:offset_mc  3.1 mV", UNBUILT]) == []


def test_unmeasured_row_without_unbuilt_row_fails(tmp_path):
    found = faults(tmp_path, rows=[LISTED, "unbuilt:cell:caparray                the array is not built yet"])
    assert len(found) == 1 and "ratio_budget" in found[0]


def test_unbuilt_row_naming_a_longer_name_does_not_count(tmp_path):
    found = faults(tmp_path, rows=[LISTED, "unbuilt:cell:caparray                ratio_budget_mc is not measured"])
    assert len(found) == 1 and "ratio_budget" in found[0]


def test_listed_row_that_is_no_stretch_row_fails(tmp_path):
    found = faults(tmp_path, rows=(CASES / "pending").read_text().splitlines()
                   + ["stretch:demo:offset               0.6 mV"])
    assert len(found) == 1 and "no stretch row offset" in found[0]


def test_row_without_verdict_fails(tmp_path):
    found = faults(tmp_path, notes=[OFFSET_MISSED, BUDGET_UNMEASURED, OTHER])
    assert len(found) == 1 and "no verdict for stretch row ratio_mc" in found[0]


def test_missing_report_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "demo" / "report.json").unlink()
    found = pending.check(root, designs=["demo"])
    assert len(found) == 1 and "no report" in found[0]


def test_report_without_spec_fails(tmp_path):
    data = json.loads((CASES / "report.json").read_text())
    del data["checks"]["spec"]
    found = faults(tmp_path, report=json.dumps(data))
    assert len(found) == 1 and "no spec section" in found[0]


def test_garbled_report_fails(tmp_path):
    text = (CASES / "report.json").read_text()
    found = faults(tmp_path, report=text[: len(text) // 2])
    assert len(found) == 1 and "cannot read" in found[0]


def test_garbled_note_fails(tmp_path):
    found = faults(tmp_path, notes=[OFFSET_MISSED.replace(", missed:", " missed"), RATIO_MET, BUDGET_UNMEASURED])
    assert len(found) == 1 and "cannot parse" in found[0]


def test_missed_note_without_figure_fails(tmp_path):
    found = faults(tmp_path, notes=["stretch row offset_mc, missed: nan mV", RATIO_MET, BUDGET_UNMEASURED])
    assert len(found) == 1 and "no figure" in found[0]


@pytest.mark.parametrize("name", ["pending", "met"])
def test_missing_list_fails(tmp_path, name):
    root = project(tmp_path)
    (root / "signoff" / name).unlink()
    assert pending.main(["--root", str(root), "demo"]) == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no reason"):
        faults(tmp_path, rows=["stretch:demo:offset_mc"])



MET = (CASES / "signoff" / "met").read_text()


@pytest.mark.parametrize("row, keys", [
    ("demo:lvs:pair_a", ["demo:lvs:pair_a"]),
    ("demo:spec:*", ["demo:spec:gain/schematic"]),
    ("*:drc:pair_?", ["demo:drc:pair_a"]),
    ("demo:lvs", ["demo:lvs:pair_a", "demo:lvs:pair_c"]),
])
def test_met_row_in_pending_fails(tmp_path, row, keys):
    found = faults(tmp_path, rows=[f"{row}  listed again", LISTED, UNBUILT])
    assert found == [f"{row} is pending, but it names {key}, which signoff/met holds as met" for key in keys]


def test_rows_next_to_met_rows_pass(tmp_path):
    rows = ["demo:lvs:pair_b  open", "demo:spec:gain  open", "demo:pex  open", "demo:spec:offset  open"]
    assert faults(tmp_path, rows=rows + [LISTED, UNBUILT]) == []


def test_main_names_the_met_row(tmp_path, capsys):
    root = project(tmp_path, rows=["demo:lvs:pair_a  listed again", LISTED, UNBUILT])
    assert pending.main(["--root", str(root), "demo"]) == 1
    assert "FAIL demo:lvs:pair_a is pending, but it names demo:lvs:pair_a" in capsys.readouterr().out


def test_writer_keeps_old_rows_and_skips_stretch_rows_and_failed_items(tmp_path):
    root = project(tmp_path)
    assert pending.main(["--root", str(root), "--write-met", "demo"]) == 0
    assert (root / "signoff" / "met").read_text().splitlines() == [
        pending.MET_HEADER, "demo:drc:pair_a", "demo:drc:pair_b", "demo:faults:pair_abab", "demo:lvs:pair_a",
        "demo:lvs:pair_c", "demo:spec:corners", "demo:spec:gain/schematic"]


def test_writer_without_a_report_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "demo" / "report.json").unlink()
    assert pending.main(["--root", str(root), "--write-met", "demo"]) == 1
    assert (root / "signoff" / "met").read_text() == MET


@pytest.mark.parametrize("report, message", [
    ('{"checks": {"drc": ', "cannot read"),
    ('{"checks": {"drc": {"status": "pass", "items": {"pair_a": "pass"}}}}', "not a list"),
    ('{"checks": {"lvs": {"status": "pass", "items": [{"name": "pair_a"}]}}}', "not a list"),
    ('{"checks": {"spec": {"status": "pass", "items": [{"name": "a b", "status": "pass"}]}}}', "met key"),
])
def test_garbled_report_for_met_fails(tmp_path, report, message):
    (tmp_path / "report.json").write_text(report)
    with pytest.raises(pending.PendingError, match=message):
        pending.met_in_report(tmp_path / "report.json", "demo")


@pytest.mark.parametrize("line", ["demo:drc:pair a", "demo:drc:*", "demo:drc", "demo:lock:files"])
def test_garbled_met_line_fails(tmp_path, line):
    root = project(tmp_path)
    (root / "signoff" / "met").write_text(MET + line + "\n")
    with pytest.raises(pending.PendingError, match="met:6: .* is not a NAME:CHECK:ITEM key"):
        pending.check(root, designs=["demo"])
    assert pending.main(["--root", str(root), "--write-met", "demo"]) == 1
