import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from skbias import ngspice

ROOT = Path(__file__).resolve().parent.parent

# stands in for ngspice: logs its start and end, waits, and writes a wave of the deck's vectors
FAKE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys, time
    deck = open(sys.argv[-1]).read()
    with open(os.environ["FAKE_LOG"], "a") as log:
        log.write(f"start {time.time()!r}\\n")
    time.sleep(float(os.environ.get("FAKE_SECONDS", "0")))
    vectors = re.search(r"^wrdata wave.txt (.*)$", deck, re.M).group(1).split()
    stop = float(re.search(r"^[.]tran \\S+ (\\S+)", deck, re.M).group(1))
    end = stop * float(os.environ.get("FAKE_END", "1"))
    value = os.environ.get("FAKE_VALUE", "0.0")
    with open("wave.txt", "w") as wave:
        for index in range(21):
            wave.write(" ".join([repr(end * index / 20)] + [value] * len(vectors)) + "\\n")
        wave.write(os.environ.get("FAKE_EXTRA", ""))
    with open(os.environ["FAKE_LOG"], "a") as log:
        log.write(f"end {time.time()!r}\\n")
    sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
    """)

CORNER = ngspice.Corner("tt", 1.2, "")


@pytest.fixture
def fake(tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(FAKE)
    program.chmod(0o755)
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "runs.log"))
    return program


def runner(tmp_path, program, **options):
    return ngspice.Runner(CORNER, tmp_path / "runs", slots=tmp_path / "slots", program=str(program), **options)


def job(stop=1e-9, until=(), includes=()):
    return ngspice.Job("test", "r1 a 0 1k", ("v(a)",), stop, tuple(includes), tuple(until))


# corners

def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError, match="unknown corner nocorner"):
        ngspice.corner("nocorner")


def test_corner_header_names_the_process_and_temperature():
    header = ngspice.corner("ss").header
    assert "mos_ss" in header and ".temp 125" in header and ".param vdd=1.08" in header


@pytest.mark.parametrize("environ, message", [
    ({"SIGNOFF_HEADER": "/nonexistent/header.sp", "SIGNOFF_CORNER": "tt"}, "incomplete"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.sp", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2 V"}, "incomplete"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.sp", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}, "does not exist"),
])
def test_bad_signoff_corner_fails(environ, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.signoff_corner(environ)


def test_outside_signoff_there_is_no_signoff_corner():
    assert ngspice.signoff_corner({}) is None


# decks

def test_missing_netlist_fails(tmp_path, fake):
    with pytest.raises(ngspice.SimulationError, match="netlist .*missing.spice does not exist"):
        runner(tmp_path, fake, workers=1).run([job(includes=[tmp_path / "missing.spice"])])


def test_deck_limits_the_step_and_writes_every_stop_condition(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    text = ngspice.deck(job(2e-9, [("time", ">", 1e-9), ("v(a)", "<", 0.06)], [netlist]), CORNER, 10e-12)
    assert ".tran 1e-12 2e-09 0 1e-11" in text
    assert "stop when time > 1e-09 when v(a) < 0.06" in text
    assert f".include {netlist}" in text


# waves

@pytest.mark.parametrize("line", ["1e-12 0.5 nan-ish", "1e-12 0.5", "1e-12 0.5 0.5 0.5"])
def test_garbled_wave_line_fails(tmp_path, line):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0\n" * 20 + line + "\n")
    with pytest.raises(ngspice.SimulationError, match="unreadable line"):
        ngspice.read_wave(path, ["v(Q)", "v(D)"])


def test_short_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-12 0\n")
    with pytest.raises(ngspice.SimulationError, match="too few"):
        ngspice.read_wave(path, ["v(Q)"])


# runs

def test_run_that_stops_early_fails(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_END", "0.5")
    with pytest.raises(ngspice.SimulationError, match="stopped at 5e-10 s of 1e-09 s"):
        runner(tmp_path, fake, workers=1).run([job()])


def test_run_ended_by_its_stop_condition_is_kept(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_END", "0.5")
    monkeypatch.setenv("FAKE_VALUE", "0.05")
    wave, = runner(tmp_path, fake, workers=1).run([job(until=[("time", ">", 0.4e-9), ("v(a)", "<", 0.06)])])
    assert wave["time"][-1] == pytest.approx(0.5e-9)


@pytest.mark.parametrize("until", [[("time", ">", 0.6e-9), ("v(a)", "<", 0.06)],
                                   [("time", ">", 0.4e-9), ("v(a)", "<", 0.04)]])
def test_early_end_with_a_condition_unmet_fails(tmp_path, fake, monkeypatch, until):
    monkeypatch.setenv("FAKE_END", "0.5")
    monkeypatch.setenv("FAKE_VALUE", "0.05")
    with pytest.raises(ngspice.SimulationError, match="stopped at"):
        runner(tmp_path, fake, workers=1).run([job(until=until)])


def test_ngspice_exit_status_fails(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        runner(tmp_path, fake, workers=1).run([job()])


def test_waves_come_back_in_order_and_are_counted(tmp_path, fake):
    jobs = [job(stop=(index + 1) * 1e-9) for index in range(5)]
    run = runner(tmp_path, fake, workers=3)
    waves = run.run(jobs)
    assert [wave["time"][-1] for wave in waves] == pytest.approx([(index + 1) * 1e-9 for index in range(5)])
    assert run.count == 5


def most_at_once(log):
    events = []
    for line in Path(log).read_text().splitlines():
        kind, moment = line.split()
        events.append((float(moment), 0 if kind == "end" else 1))
    running = most = 0
    for _, starts in sorted(events):
        running += 1 if starts else -1
        most = max(most, running)
    return most


def test_two_runners_share_one_limit(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_SECONDS", "0.3")
    script = textwrap.dedent(f"""\
        from pathlib import Path
        from skbias import ngspice
        corner = ngspice.Corner("tt", 1.2, "")
        jobs = [ngspice.Job("test", "r1 a 0 1k", ("v(a)",), 1e-9) for _ in range(6)]
        ngspice.Runner(corner, Path({str(tmp_path)!r}) / Path(__import__("sys").argv[1]), workers=4,
                       slots={str(tmp_path / "slots")!r}, slot_count=2, program={str(fake)!r}).run(jobs)
        """)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    runs = [subprocess.Popen([sys.executable, "-c", script, name], env=env) for name in ("first", "second")]
    assert [run.wait(timeout=120) for run in runs] == [0, 0]
    log = tmp_path / "runs.log"
    assert len(log.read_text().splitlines()) == 2 * 2 * 6
    assert most_at_once(log) == 2


def test_ngspice_ends_a_run_at_its_stop_condition(tmp_path):
    circuit = "v1 a 0 PWL(0 0 100p 1)\nr1 a b 1k\nc1 b 0 100f"
    until = (("time", ">", 300e-12), ("v(b)", ">", 0.9))
    wave, = ngspice.Runner(CORNER, tmp_path / "runs", workers=1, slots=tmp_path / "slots").run(
        [ngspice.Job("rc", circuit, ("v(b)",), 2e-9, (), until)])
    assert 300e-12 < wave["time"][-1] < 500e-12
    assert wave["v(b)"][-1] > 0.9
    assert max(later - earlier for earlier, later in zip(wave["time"], wave["time"][1:])) <= 10e-12 * (1 + 1e-6)
