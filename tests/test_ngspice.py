import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from skbias import ngspice

ROOT = Path(__file__).resolve().parent.parent

# stands in for ngspice: logs its start and end, waits, and writes a wave for each run of the deck
FAKE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys, time
    deck = open(sys.argv[-1]).read()
    with open(os.environ["FAKE_LOG"], "a") as log:
        log.write(f"start {time.time()!r}\\n")
    time.sleep(float(os.environ.get("FAKE_SECONDS", "0")))
    stops = [float(stop) for stop in re.findall(r"^tran \\S+ (\\S+)", deck, re.M)]
    writes = re.findall(r"^wrdata (\\S+) (.*)$", deck, re.M)
    skip = int(os.environ.get("FAKE_SKIP", "-1"))
    value = os.environ.get("FAKE_VALUE", "0.0")
    for index, (stop, (name, vectors)) in enumerate(zip(stops, writes)):
        if index == skip:
            continue
        end = stop * float(os.environ.get("FAKE_END", "1"))
        with open(name, "w") as wave:
            for point in range(21):
                wave.write(" ".join([repr(end * point / 20)] + [value] * len(vectors.split())) + "\\n")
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


def job(stop=1e-9, until=(), includes=(), circuit="r1 a 0 1k", sources=()):
    return ngspice.Job("test", circuit, ("v(a)",), stop, tuple(includes), tuple(until), tuple(sources))


# corners

def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError, match="unknown corner nocorner"):
        ngspice.corner("nocorner")


def test_corner_header_names_the_process_and_temperature():
    header = ngspice.corner("ss").header
    assert "mos_ss" in header and ".temp 125" in header and ".param vdd=1.08" in header


SIGNOFF = {"SIGNOFF_HEADER": "/nonexistent/header.sp", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_NETLIST": "/nonexistent/cell.spice", "SIGNOFF_DIR": "/nonexistent/run"}


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_VDD": None}, "incomplete"),
    ({"SIGNOFF_VDD": "1.2 V"}, "incomplete"),
    ({"SIGNOFF_NETLIST": None}, "incomplete"),
    ({"SIGNOFF_DIR": None}, "incomplete"),
    ({}, "header .* does not exist"),
])
def test_bad_signoff_bench_fails(change, message):
    environ = {name: value for name, value in {**SIGNOFF, **change}.items() if value is not None}
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.signoff_bench(environ)


def test_signoff_bench_reads_its_corner_netlist_and_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("")
    corner, netlist, folder = ngspice.signoff_bench({**SIGNOFF, "SIGNOFF_HEADER": str(header)})
    assert (corner.name, corner.vdd, corner.header) == ("tt", 1.2, f".include {header}")
    assert (netlist, folder) == (Path("/nonexistent/cell.spice"), Path("/nonexistent/run"))


def test_outside_signoff_there_is_no_signoff_bench():
    assert ngspice.signoff_bench({}) is None


# decks

def test_missing_netlist_fails(tmp_path, fake):
    with pytest.raises(ngspice.SimulationError, match="netlist .*missing.spice does not exist"):
        runner(tmp_path, fake, workers=1).run([job(includes=[tmp_path / "missing.spice"])])


def test_deck_limits_the_step_and_writes_every_stop_condition(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    text = ngspice.deck([job(2e-9, [("time", ">", 1e-9), ("v(a)", "<", 0.06)], [netlist])], CORNER, 10e-12)
    assert "tran 1e-12 2e-09 0 1e-11" in text
    assert "stop when time > 1e-09 when v(a) < 0.06" in text
    assert f".include {netlist}" in text


def test_deck_alters_the_sources_between_runs():
    first = job(sources=[("vd", "D", "PWL(0 0 1n 1.2)"), ("vpw", "VPW", "0.0000")])
    second = job(2e-9, sources=[("vd", "D", "PWL(0 1.2 1n 0)"), ("vpw", "VPW", "-0.4000")])
    text = ngspice.deck([first, second], CORNER, 10e-12)
    assert "vd D 0 PWL(0 0 1n 1.2)" in text and "vpw VPW 0 0.0000" in text
    assert "alter @vd[pwl] = [ 0 1.2 1n 0 ]" in text and "alter vpw = -0.4000" in text
    runs = text.split("tran ")
    assert len(runs) == 3 and "wrdata wave0.txt" in runs[1] and "wrdata wave1.txt" in runs[2]
    assert text.index("alter vpw") > text.index("wrdata wave0.txt")


def test_one_deck_refuses_two_circuits():
    with pytest.raises(ngspice.SimulationError, match="share their circuit"):
        ngspice.deck([job(), job(circuit="r1 a 0 2k")], CORNER, 10e-12)


def test_a_source_that_changes_kind_is_another_circuit():
    pwl, dc = job(sources=[("vd", "D", "PWL(0 0 1n 1.2)")]), job(sources=[("vd", "D", "1.2")])
    assert pwl.circuit_key != dc.circuit_key
    assert pwl.circuit_key == job(sources=[("vd", "D", "PWL(0 1.2 1n 0)")]).circuit_key


def test_batches_keep_each_circuit_apart_and_spread_over_the_workers():
    jobs = [job(circuit="r1 a 0 1k")] * 5 + [job(circuit="r1 a 0 2k")] * 2 + [job(circuit="r1 a 0 1k")]
    assert ngspice.batches(jobs, 2) == [[0, 1, 2], [3, 4, 7], [5], [6]]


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


def test_run_with_no_wave_fails(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_SKIP", "1")
    with pytest.raises(ngspice.SimulationError, match="no wave for run 1 of 3"):
        runner(tmp_path, fake, workers=1).run([job()] * 3)


def test_ngspice_exit_status_fails(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        runner(tmp_path, fake, workers=1).run([job()])


def test_waves_come_back_in_order_and_are_counted(tmp_path, fake):
    jobs = [job(stop=(index + 1) * 1e-9, circuit=f"r1 a 0 {1 + index % 2}k") for index in range(5)]
    run = runner(tmp_path, fake, workers=2)
    waves = run.run(jobs)
    assert [wave["time"][-1] for wave in waves] == pytest.approx([(index + 1) * 1e-9 for index in range(5)])
    assert (run.count, run.processes) == (5, 4)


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
        jobs = [ngspice.Job("test", f"r1 a 0 {{index}}k", ("v(a)",), 1e-9) for index in range(6)]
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
    circuit = "r1 a b 1k\nc1 b 0 100f"
    until = (("time", ">", 300e-12), ("v(b)", ">", 0.9))
    wave, = ngspice.Runner(CORNER, tmp_path / "runs", workers=1, slots=tmp_path / "slots").run(
        [ngspice.Job("rc", circuit, ("v(b)",), 2e-9, (), until, (("v1", "a", "PWL(0 0 100p 1)"),))])
    assert 300e-12 < wave["time"][-1] < 500e-12
    assert wave["v(b)"][-1] > 0.9
    assert max(later - earlier for earlier, later in zip(wave["time"], wave["time"][1:])) <= 10e-12 * (1 + 1e-6)


def test_ngspice_runs_altered_sources_in_one_process(tmp_path):
    # an RC of 100 ps driven to 1 V, then to 0.5 V from 1 ns, then held at 0.25 V and 0.75 V
    sources = ["PWL(0 0 100p 1)", "PWL(0 0 1n 0 1.1n 0.5)", "0.25", "0.75"]
    jobs = [ngspice.Job("rc", "r1 a b 1k\nc1 b 0 100f", ("v(b)",), 2e-9, (), (), (("v1", "a", value),))
            for value in sources]
    run = ngspice.Runner(CORNER, tmp_path / "runs", workers=1, slots=tmp_path / "slots")
    waves = run.run(jobs)
    assert run.processes == 2
    ends = [wave["v(b)"][-1] for wave in waves]
    assert ends == pytest.approx([1.0, 0.5, 0.25, 0.75], abs=1e-3)
    assert ngspice_value_at(waves[1], 1e-9) == pytest.approx(0.0, abs=1e-3)


def ngspice_value_at(wave, time):
    return min(zip(wave["time"], wave["v(b)"]), key=lambda point: abs(point[0] - time))[1]


def test_a_stop_met_only_at_the_last_point_leaves_the_next_run_alone(tmp_path):
    # a 2 ns ramp sampled every 10 ps first passes 0.9995 V at its last point
    source = (("v1", "a", "PWL(0 0 2n 1)"),)
    until = (("v(a)", ">", 0.9995),)
    jobs = [ngspice.Job("ramp", "r1 a 0 1k", ("v(a)",), 2e-9, (), until if index == 1 else (), source)
            for index in range(3)]
    waves = ngspice.Runner(CORNER, tmp_path / "runs", workers=1, slots=tmp_path / "slots").run(jobs)
    assert [wave["time"][-1] for wave in waves] == pytest.approx([2e-9] * 3)
