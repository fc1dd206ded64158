import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402


def report_with(items):
    """The clean case with items of (rule, multiplicity) added."""
    clean = (CASES / "antenna_clean.xml").read_text()
    one = (CASES / "antenna_one.xml").read_text()
    template = one[one.index("  <item>"):one.index(" </items>")]
    body = "".join(template.replace("Ant.b_Metal5", rule).replace("<multiplicity>1<", f"<multiplicity>{count}<")
                   for rule, count in items)
    return clean.replace(" <items>\n", " <items>\n" + body)


def fake_deck(tmp_path, report, status):
    """A stand-in for the kit's deck that copies a report into its run folder and exits with status."""
    script = tmp_path / "deck.py"
    copy = "" if report is None else f"shutil.copy({str(report)!r}, os.path.join(run_dir, 'cell_antenna.lyrdb'))"
    script.write_text(
        "import os, shutil, sys\n"
        "run_dir = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
        "assert '--antenna_only' in sys.argv and '--mp=1' in sys.argv\n"
        f"{copy}\n"
        f"sys.exit({status})\n")
    return str(script)


def test_clean_report_has_no_violation():
    assert antenna.violations(CASES / "antenna_clean.xml", "obl_mirror") == {}


def test_one_violation_is_counted():
    assert antenna.violations(CASES / "antenna_one.xml", "obl_mirror") == {"Ant.b_Metal5": 1}


@pytest.mark.parametrize("items", [[("Ant.b_Metal5", 1), ("Ant.b_TopMetal1", 3)],
                                   [("Ant.b_TopMetal1", 3), ("Ant.b_Metal5", 1)]])
def test_rules_are_counted_apart_in_either_order(tmp_path, items):
    path = tmp_path / "two.lyrdb"
    path.write_text(report_with(items))
    assert antenna.violations(path) == {"Ant.b_Metal5": 1, "Ant.b_TopMetal1": 3}


def test_repeated_rule_adds_up(tmp_path):
    path = tmp_path / "repeat.lyrdb"
    path.write_text(report_with([("Ant.c", 2), ("Ant.c", 1)]))
    assert antenna.violations(path) == {"Ant.c": 3}


def test_garbled_report_fails():
    with pytest.raises(antenna.ReportError):
        antenna.violations(CASES / "antenna_garbled.xml")


def test_missing_report_fails():
    with pytest.raises(antenna.ReportError):
        antenna.violations(CASES / "antenna_missing.xml")


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.ReportError):
        antenna.violations(CASES / "antenna_clean.xml", "obl_rcg")


def test_unread_count_fails(tmp_path):
    path = tmp_path / "count.lyrdb"
    path.write_text(report_with([("Ant.b_Metal5", "many")]))
    with pytest.raises(antenna.ReportError):
        antenna.violations(path)


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text('<?xml version="1.0"?>\n<report-database>\n <top-cell>obl_mirror</top-cell>\n</report-database>\n')
    with pytest.raises(antenna.ReportError):
        antenna.violations(path)


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "obl_mirror.gds"
    path.write_bytes(b"\0")
    return str(path)


def test_check_passes_a_clean_run(tmp_path, gds):
    deck = fake_deck(tmp_path, CASES / "antenna_clean.xml", 0)
    assert antenna.check("obl_mirror", gds, str(tmp_path / "run"), deck) == []


def test_check_fails_on_a_violation(tmp_path, gds):
    deck = fake_deck(tmp_path, CASES / "antenna_one.xml", 1)
    assert antenna.check("obl_mirror", gds, str(tmp_path / "run"), deck) == ["Ant.b_Metal5: 1"]


def test_check_fails_on_a_crash_without_report(tmp_path, gds):
    deck = fake_deck(tmp_path, None, 1)
    assert len(antenna.check("obl_mirror", gds, str(tmp_path / "run"), deck)) == 1


def test_check_fails_on_a_crash_after_a_clean_report(tmp_path, gds):
    deck = fake_deck(tmp_path, CASES / "antenna_clean.xml", 2)
    assert len(antenna.check("obl_mirror", gds, str(tmp_path / "run"), deck)) == 1


def test_check_fails_on_a_garbled_report(tmp_path, gds):
    deck = fake_deck(tmp_path, CASES / "antenna_garbled.xml", 0)
    assert len(antenna.check("obl_mirror", gds, str(tmp_path / "run"), deck)) == 1


def test_check_fails_without_layout(tmp_path):
    deck = fake_deck(tmp_path, CASES / "antenna_clean.xml", 0)
    assert len(antenna.check("obl_mirror", str(tmp_path / "none.gds"), str(tmp_path / "run"), deck)) == 1


def test_main_fails_when_one_cell_fails(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    for cell in ("obl_mirror", "obl_rcg"):
        (tmp_path / "gds" / f"{cell}.gds").write_bytes(b"\0")
    deck = fake_deck(tmp_path, CASES / "antenna_clean.xml", 0)
    argv = ["obl_mirror", "obl_rcg", "--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "out"), "--deck", deck]
    assert antenna.main(argv) == 1
    assert "antenna obl_mirror: clean" in capsys.readouterr().out
    assert antenna.main(argv[:1] + argv[2:]) == 0
