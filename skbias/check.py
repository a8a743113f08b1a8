"""Runs the isolation decks in batch KLayout on a GDS and gathers their findings."""

import argparse
import json
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import kit as kits

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
RULES = ("tie", "ring", "leak")

# deck names of the kit's layers
LAYERS = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "nbulay": "nBuLay.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
}
STACK = [(None, "Metal1"), ("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"),
         ("TopVia1", "TopMetal1"), ("TopVia2", "TopMetal2")]
RULE_VALUES = ("nmosi.d", "NW.b")

# what each rule must have judged where the library file expects isolated wells or bias pins
REQUIRED = {
    "tie": ("isolated_wells", ("pwells", "nwells")),
    "ring": ("isolated_wells", ("pwells",)),
    "leak": ("bias_pins", ("nets",)),
}

LIBRARY_KEYS = {"kit": str, "rails": list, "pwell_bias": list, "nwell_bias": list, "isolated_wells": bool,
                "bias_pins": bool}


class CheckError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    cell: str
    x: float
    y: float
    message: str


@dataclass
class Outcome:
    rule: str
    findings: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)
    error: str = ""

    @property
    def status(self):
        if self.error:
            return 2
        return 1 if self.findings else 0


def read_library(path):
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"cannot read the library file {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    unknown = sorted(set(values) - set(LIBRARY_KEYS))
    if unknown:
        raise CheckError(f"{path}: unknown keys {', '.join(unknown)}")
    for key, kind in LIBRARY_KEYS.items():
        if key not in values:
            raise CheckError(f"{path}: no {key}")
        if not isinstance(values[key], kind):
            raise CheckError(f"{path}: {key} must be a {kind.__name__}")
        if kind is list and not all(isinstance(name, str) and name for name in values[key]):
            raise CheckError(f"{path}: {key} must list net names")
    if not values["rails"]:
        raise CheckError(f"{path}: rails names no net")
    if values["isolated_wells"] and not (values["pwell_bias"] and values["nwell_bias"]):
        raise CheckError(f"{path}: isolated wells need p-well and n-well bias names")
    if values["bias_pins"] and not (values["pwell_bias"] or values["nwell_bias"]):
        raise CheckError(f"{path}: bias pins need bias names")
    return values


def setup(kit, library):
    layers = {key: kit.layer(name) for key, name in LAYERS.items()}
    stack, labels = [], {}
    for via, metal in STACK:
        key = metal.lower()
        layers[key] = kit.layer(f"{metal}.drawing")
        if via:
            layers[via.lower()] = kit.layer(f"{via}.drawing")
        labels[key] = []
        for purpose in ("text", "pin"):
            layers[f"{key}_{purpose}"] = kit.layer(f"{metal}.{purpose}")
            labels[key].append(f"{key}_{purpose}")
        stack.append((via.lower() if via else None, key))
    return {"layers": layers, "stack": stack, "labels": labels,
            "rules": {name: kit.rule(name) for name in RULE_VALUES}, "library": library}


def read_gds(gds, top=None):
    """The layout, refused where it has no cell or lacks the cell to judge."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None
    if not list(layout.top_cells()):
        raise CheckError(f"{gds} holds no cell")
    if top and layout.cell(top) is None:
        raise CheckError(f"{gds} holds no cell {top}")
    return layout


def run_deck(rule, gds, top, settings, folder, klayout, decks, timeout):
    outcome = Outcome(rule)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{rule}.lyrdb"
    judged = folder / f"{rule}.judged"
    for stale in (report, judged):
        stale.unlink(missing_ok=True)
    (folder / "setup.json").write_text(json.dumps(settings, indent=1))
    command = [klayout, "-b", "-r", str(Path(decks) / f"{rule}.lydrc"), "-rd", f"input={Path(gds).resolve()}",
               "-rd", "setup=setup.json", "-rd", f"report={report.name}", "-rd", f"judged={judged.name}"]
    if top:
        command += ["-rd", f"top={top}"]
    log = folder / f"{rule}.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        outcome.error = f"ran past the time-out of {timeout:g} s"
        return outcome
    except OSError as error:
        outcome.error = f"cannot start KLayout: {error.strerror}"
        return outcome
    if done.returncode:
        outcome.error = f"the deck failed with exit status {done.returncode}, see {log}"
        return outcome
    if not judged.exists() or not report.exists():
        outcome.error = f"the deck did not finish, see {log}"
        return outcome
    try:
        outcome.counts = dict(json.loads(judged.read_text())["counts"])
    except (ValueError, KeyError, TypeError):
        outcome.error = f"{judged} is garbled"
        return outcome
    if not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0
               for count in outcome.counts.values()):
        outcome.error = f"{judged} is garbled: a count that is no whole number"
        return outcome
    try:
        outcome.findings = read_findings(report, rule)
    except CheckError as error:
        outcome.error = str(error)
    return outcome


def read_findings(path, rule):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    findings = []
    for item in database.each_item():
        message, box = "", None
        for value in item.each_value():
            if value.is_string():
                message = message or value.string()
            elif value.is_polygon() and box is None:
                box = value.polygon().bbox()
            elif value.is_box() and box is None:
                box = value.box()
        if not message or box is None:
            raise CheckError(f"{path}: a {rule} marker without a message or a shape")
        cell = database.cell_by_id(item.cell_id()).qname()
        findings.append(Finding(rule, cell, box.center().x, box.center().y, message))
    return findings


def merge(outcomes, folder):
    """One marker database with a category per rule, and a plain table beside it."""
    merged = rdb.ReportDatabase("skbias isolation decks")
    for outcome in outcomes:
        category = merged.create_category(outcome.rule)
        source = folder / outcome.rule / f"{outcome.rule}.lyrdb"
        if outcome.error or not source.exists():
            continue
        database = rdb.ReportDatabase("")
        database.load(str(source))
        for item in database.each_item():
            name = database.cell_by_id(item.cell_id()).qname()
            cell = merged.cell_by_qname(name) or merged.create_cell(name)
            copy = merged.create_item(cell.rdb_id(), category.rdb_id())
            for value in item.each_value():
                copy.add_value(value)
    merged.save(str(folder / "findings.lyrdb"))
    (folder / "findings.txt").write_text("".join(line + "\n" for line in table(outcomes)))
    record = [{"rule": outcome.rule, "status": outcome.status, "error": outcome.error, "counts": outcome.counts,
               "findings": [vars(finding) for finding in outcome.findings]} for outcome in outcomes]
    (folder / "summary.json").write_text(json.dumps(record, indent=1) + "\n")


def table(outcomes):
    lines = [f"{'rule':6} {'cell':24} {'x um':>10} {'y um':>10}  message"]
    for outcome in outcomes:
        for finding in outcome.findings:
            lines.append(f"{finding.rule:6} {finding.cell:24} {finding.x:10.3f} {finding.y:10.3f}  {finding.message}")
    lines += [summary(outcome) for outcome in outcomes]
    return lines


def summary(outcome):
    if outcome.error:
        return f"{outcome.rule}: could not run: {outcome.error}"
    judged = ", ".join(f"{count} {name}" for name, count in sorted(outcome.counts.items())
                       if name not in ("cells", "findings"))
    return (f"{outcome.rule}: {len(outcome.findings)} findings in {outcome.counts.get('cells', 0)} cells"
            f" ({judged or 'nothing to judge'})")


def judge_counts(outcome, library):
    """A rule that judged nothing where the library expects something could not run."""
    if outcome.error:
        return
    expectation, kinds = REQUIRED[outcome.rule]
    if library[expectation]:
        missing = [kind for kind in kinds if not outcome.counts.get(kind)]
        if missing:
            outcome.error = (f"nothing to judge: no {' and no '.join(missing)} found, but the library file "
                             f"expects {expectation.replace('_', ' ')}")


def check(gds, library_path, top=None, rules=RULES, out=None, klayout="klayout", decks=DECKS, timeout=600.0):
    """Every rule's Outcome. CheckError where nothing can run at all."""
    out = Path(out) if out else ROOT / "build" / "check" / Path(gds).stem

    # a refused run must not leave the last run's results in its folder
    for name in ("findings.lyrdb", "findings.txt", "summary.json"):
        (out / name).unlink(missing_ok=True)

    library = read_library(library_path)
    try:
        kit = kits.load(library["kit"])
        settings = setup(kit, library)
    except kits.KitError as error:
        raise CheckError(str(error)) from None
    read_gds(gds, top)
    program = shutil.which(klayout)
    if program is None:
        raise CheckError(f"KLayout ({klayout}) is not installed")
    program = str(Path(program).resolve())
    decks = Path(decks).resolve()
    outcomes = []

    # A rule named twice would run twice into one folder and report each finding twice.
    for rule in dict.fromkeys(rules):
        outcome = run_deck(rule, gds, top, settings, out / rule, program, decks, timeout)
        judge_counts(outcome, library)
        outcomes.append(outcome)
    merge(outcomes, out)
    return outcomes


def exit_status(outcomes):
    """2 where any rule could not run, else 1 where any found something."""
    return max((outcome.status for outcome in outcomes), default=2)


def parse_rules(text):
    rules = [rule.strip() for rule in text.split(",") if rule.strip()]
    unknown = [rule for rule in rules if rule not in RULES]
    if unknown:
        raise argparse.ArgumentTypeError(f"no rule {', '.join(unknown)}; rules are {', '.join(RULES)}")
    if not rules:
        raise argparse.ArgumentTypeError(f"no rule named; rules are {', '.join(RULES)}")
    return rules


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.check", description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--library", type=Path, required=True, help="decks/libraries/NAME.toml")
    parser.add_argument("--top", help="judge this cell only; default: every top cell")
    # no default list, as argparse would extend it instead of replacing it
    parser.add_argument("--rules", type=parse_rules, action="extend",
                        help="comma-separated or repeated, default all")
    parser.add_argument("--out", type=Path, help="default build/check/GDS-NAME")
    parser.add_argument("--klayout", default="klayout")
    parser.add_argument("--decks", type=Path, default=DECKS)
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds for each deck")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    try:
        outcomes = check(args.gds, args.library, args.top, args.rules or RULES, args.out, args.klayout,
                         args.decks, args.timeout)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in table(outcomes)[1:]:
        print(line)
    return exit_status(outcomes)


if __name__ == "__main__":
    sys.exit(main())
