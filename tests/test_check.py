import json
import re
import shutil

import klayout.db as db
import klayout.rdb as rdb
import pytest

from skbias import check as driver
from skbias.check import CheckError, Outcome, check, exit_status, read_findings, read_library

from cases import CASES, clean, tie
from cases.arrays import LIBRARY, Cells

# cases the decks get wrong: name and what goes wrong, each listed in signoff/pending too
MISSES = {
    "fill_band_open": "ring judges only a p-well that holds Activ over nBuLay, so an open band of fill cells alone "
                      "is not reported (todo:case:ring_fill_band_open)",
}


def params(makers):
    marked = []
    for make in makers:
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[make.__name__])] if make.__name__ in MISSES else []
        marked.append(pytest.param(make, id=make.__name__, marks=marks))
    return marked


@pytest.fixture(scope="module")
def cells(tmp_path_factory, kit, template):
    return Cells(kit, template, tmp_path_factory.mktemp("cells"))


@pytest.fixture(scope="module")
def clean_gds(cells, tmp_path_factory):
    return clean.two_rows(cells).write(tmp_path_factory.mktemp("clean") / "clean.gds")


# the generated cases
@pytest.mark.parametrize("make", params(CASES))
def test_case(make, cells, tmp_path):
    case = make(cells)
    gds = case.write(tmp_path / "case.gds")
    if case.refused:
        with pytest.raises(CheckError, match=case.refused):
            check(gds, LIBRARY, rules=case.rules, out=tmp_path / "check")
        return

    outcomes = check(gds, LIBRARY, rules=case.rules, out=tmp_path / "check")
    by_rule = {outcome.rule: outcome for outcome in outcomes}
    assert sorted(by_rule) == sorted(case.rules)
    for rule in case.cannot_run:
        assert by_rule[rule].status == 2
    for rule, count in case.findings.items():
        outcome = by_rule[rule]
        assert not outcome.error, outcome.error
        messages = [finding.message for finding in outcome.findings]
        assert len(outcome.findings) == count, messages
        for kind, judged in case.counts.get(rule, {}).items():
            assert outcome.counts.get(kind) == judged, outcome.counts
        if not count:
            continue
        finding = outcome.findings[0]
        if rule in case.where:
            assert case.where[rule].contains(db.DPoint(finding.x, finding.y)), (finding, case.where[rule])
        if rule in case.says:
            assert case.says[rule] in finding.message
        if rule == "ring" and case.area is not None:
            reported = float(re.search(r"no nBuLay under ([0-9.]+) um2", finding.message)[1])
            # the deck prints two decimals
            assert reported == pytest.approx(case.area, abs=0.006), finding.message

    if case.cannot_run:
        expected = 2
    else:
        expected = 1 if any(case.findings.values()) else 0
    assert exit_status(outcomes) == expected


# inputs the driver refuses or cannot judge
def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(tmp_path / "none.gds", LIBRARY, out=tmp_path / "check")
    assert driver.main([str(tmp_path / "none.gds"), "--library", str(LIBRARY), "--out", str(tmp_path)]) == 2


def test_garbled_library(clean_gds, tmp_path):
    library = tmp_path / "garbled.toml"
    library.write_text('kit = "ihp-sg13g2\nrails = [VDD\n')
    with pytest.raises(CheckError):
        check(clean_gds, library, out=tmp_path / "check")


def test_unknown_kit(clean_gds, tmp_path):
    library = tmp_path / "nokit.toml"
    library.write_text(LIBRARY.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert read_library(library)["kit"] == "nokit"
    with pytest.raises(CheckError, match="nokit"):
        check(clean_gds, library, out=tmp_path / "check")


def test_unknown_top(clean_gds, tmp_path):
    with pytest.raises(CheckError, match="no cell skb_nowhere"):
        check(clean_gds, LIBRARY, top="skb_nowhere", out=tmp_path / "check")


def test_klayout_missing(clean_gds, tmp_path):
    with pytest.raises(CheckError, match="not installed"):
        check(clean_gds, LIBRARY, klayout=str(tmp_path / "no-klayout"), out=tmp_path / "check")


def test_relative_deck_folder(clean_gds, tmp_path, monkeypatch):
    monkeypatch.chdir(driver.ROOT)
    outcomes = check(clean_gds, LIBRARY, rules=["tie"], out=tmp_path / "check", decks="decks")
    assert exit_status(outcomes) == 0, outcomes[0].error


def test_relative_klayout(clean_gds, tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "klayout").symlink_to(shutil.which("klayout"))
    monkeypatch.chdir(tmp_path)
    outcomes = check(clean_gds, LIBRARY, rules=["tie"], out=tmp_path / "check", klayout="bin/klayout")
    assert exit_status(outcomes) == 0, outcomes[0].error


def deck_folder(folder, rule, body=None, edit=None):
    """A copy of the decks in which one deck has a new body or an edit of its own."""
    folder.mkdir()
    for path in driver.DECKS.iterdir():
        if path.is_file():
            shutil.copy(path, folder)
    deck = folder / f"{rule}.lydrc"
    text = deck.read_text()
    if body is not None:
        head, rest = text.split("<![CDATA[", 1)
        text = head + "<![CDATA[\n" + body + "\n]]>" + rest.split("]]>", 1)[1]
    if edit is not None:
        text = edit(text)
    deck.write_text(text)
    return folder


def test_deck_with_a_ruby_error(clean_gds, tmp_path):
    broken = deck_folder(tmp_path / "decks", "tie", edit=lambda text: text.replace(
        "each_cell do |wells|", "each_cell do |wells|\n  wells.no_such_method", 1))
    outcomes = check(clean_gds, LIBRARY, rules=["tie"], out=tmp_path / "check", decks=broken)
    assert outcomes[0].status == 2 and "tie.log" in outcomes[0].error
    assert exit_status(outcomes) == 2


def test_time_out(clean_gds, tmp_path):
    outcomes = check(clean_gds, LIBRARY, rules=["tie"], out=tmp_path / "check", timeout=0.01)
    assert "time-out" in outcomes[0].error
    assert exit_status(outcomes) == 2


def test_nbulay_misread(clean_gds, tmp_path, monkeypatch):
    # a kit layer that none of our cells draws, as a wrong purpose in the layer table would give
    monkeypatch.setitem(driver.LAYERS, "nbulay", "nBuLay.block")
    outcomes = check(clean_gds, LIBRARY, rules=["tie", "ring"], out=tmp_path / "check")
    assert [outcome.status for outcome in outcomes] == [2, 2]
    assert all("nothing to judge" in outcome.error for outcome in outcomes)


@pytest.mark.parametrize("judged", ["counts: none", '{"counts": 3}', '{"rule": "tie"}',
                                    '{"counts": {"pwells": "2", "nwells": 1}}', '{"counts": {"pwells": -1}}'])
def test_garbled_judged_file(clean_gds, tmp_path, judged):
    decks = deck_folder(tmp_path / "decks", "tie", body=f"RBA::ReportDatabase.new('tie').save($report)\n"
                                                        f"File.write($judged, '{judged}')")
    outcomes = check(clean_gds, LIBRARY, rules=["tie"], out=tmp_path / "check", decks=decks)
    assert "garbled" in outcomes[0].error
    assert exit_status(outcomes) == 2


# the command line
def written(folder):
    """The summary, the table lines and the merged markers a run left in its out folder."""
    summary = json.loads((folder / "summary.json").read_text())
    lines = (folder / "findings.txt").read_text().splitlines()
    markers = rdb.ReportDatabase("")
    markers.load(str(folder / "findings.lyrdb"))
    return summary, lines, markers


@pytest.mark.parametrize("rules, error", [("nope", "no rule nope;"), ("tie,nope", "no rule nope;"),
                                          (",", "no rule named;")])
def test_unknown_rule(clean_gds, tmp_path, capsys, rules, error):
    out = tmp_path / "check"
    assert driver.main([str(clean_gds), "--library", str(LIBRARY), "--out", str(out), "--rules", rules]) == 2
    assert f"argument --rules: {error} rules are tie, ring, leak" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("rules, ran", [(["--rules", "tie"], ["tie"]),
                                        (["--rules", "leak,tie", "--rules", "tie"], ["leak", "tie"])])
def test_rules_option(clean_gds, tmp_path, rules, ran):
    out = tmp_path / "check"
    assert driver.main([str(clean_gds), "--library", str(LIBRARY), "--out", str(out)] + rules) == 0

    summary, lines, markers = written(out)
    assert [outcome["rule"] for outcome in summary] == ran
    assert [line.split(":")[0] for line in lines[1:]] == ran
    assert [category.name() for category in markers.each_category()] == ran
    assert sorted(folder.name for folder in out.iterdir() if folder.is_dir()) == sorted(ran)


def test_second_run_into_one_folder(cells, clean_gds, tmp_path):
    failing = tie.only_tap_removed(cells).write(tmp_path / "failing.gds")
    out = tmp_path / "check"
    options = ["--library", str(LIBRARY), "--out", str(out), "--rules", "tie"]
    assert driver.main([str(failing)] + options) == 1
    assert written(out)[2].num_items() == 1

    assert driver.main([str(clean_gds)] + options) == 0
    summary, lines, markers = written(out)
    assert summary[0]["findings"] == [] and summary[0]["status"] == 0
    assert lines[1:] == ["tie: 0 findings in 1 cells (1 nwells, 1 pwells)"]
    assert markers.num_items() == 0


def test_refused_run_leaves_no_results_behind(cells, tmp_path):
    failing = tie.only_tap_removed(cells).write(tmp_path / "failing.gds")
    out = tmp_path / "check"
    options = ["--library", str(LIBRARY), "--out", str(out), "--rules", "tie"]
    assert driver.main([str(failing)] + options) == 1
    assert driver.main([str(tmp_path / "missing.gds")] + options) == 2
    assert not any((out / name).exists() for name in ("findings.lyrdb", "findings.txt", "summary.json"))


# driver parts
@pytest.mark.parametrize("statuses, expected", [([1, 2], 2), ([2, 1], 2), ([0, 1], 1), ([1, 0], 1), ([0, 0], 0),
                                                ([0, 2], 2), ([], 2)])
def test_exit_status(statuses, expected):
    outcomes = []
    for status in statuses:
        outcome = Outcome("tie")
        if status == 2:
            outcome.error = "could not run"
        elif status == 1:
            outcome.findings = ["a finding"]
        outcomes.append(outcome)
    assert exit_status(outcomes) == expected


@pytest.mark.parametrize("text", ["this is no marker database\n", "<?xml version='1.0'?><report-database><items>"])
def test_garbled_marker_database(tmp_path, text):
    path = tmp_path / "tie.lyrdb"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_findings(path, "tie")


def library_text(**changes):
    lines = []
    for line in LIBRARY.read_text().splitlines():
        key = line.split("=", 1)[0].strip()
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, error", [
    (library_text(), None),
    (library_text(bias_pins=None), "no bias_pins"),
    (library_text(kit=None), "no kit"),
    (library_text(bias_pins='"yes"'), "bias_pins must be a bool"),
    (library_text(rails='"VSS"'), "rails must be a list"),
    (library_text(pwell_bias="[1]"), "pwell_bias must list net names"),
    (library_text() + 'pin_layer = "Metal1"\n', "unknown keys pin_layer"),
    (library_text(rails="[]"), "rails names no net"),
    (library_text(nwell_bias="[]"), "isolated wells need"),
])
def test_library_file(tmp_path, text, error):
    path = tmp_path / "library.toml"
    path.write_text(text)
    if error is None:
        assert read_library(path)["pwell_bias"] == ["VPW"]
    else:
        with pytest.raises(CheckError, match=error):
            read_library(path)


def test_misses_are_pending():
    pending = (driver.ROOT / "signoff" / "pending").read_text()
    for reason in MISSES.values():
        key = re.search(r"todo:\S+?(?=\))", reason)
        assert key and key[0] in pending, reason
