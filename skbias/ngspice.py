"""ngspice transients for the benches and the characteriser."""

import fcntl
import functools
import multiprocessing
import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125), "ff": ("ff", 1.32, -40)}

MAX_STEP = 10e-12
PRINT_STEP = 1e-12
MIN_POINTS = 10


class SimulationError(Exception):
    pass


def cores():
    return len(os.sched_getaffinity(0))


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: str


def corner(name):
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}; known: {' '.join(CORNERS)}")
    process, vdd, temp = CORNERS[name]
    library = PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not library.exists():
        raise SimulationError(f"model library {library} does not exist")
    return Corner(name, vdd, "\n".join([f".lib {library} mos_{process}", f".temp {temp}", f".param vdd={vdd}"]))


def signoff_bench(environ=None):
    """(corner, netlist, folder) of a sign-off [[bench]] run, or None outside one."""
    environ = os.environ if environ is None else environ
    if "SIGNOFF_HEADER" not in environ:
        return None
    try:
        name, vdd = environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"])
        netlist, folder = Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"sign-off bench environment incomplete: {error}") from None
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.exists():
        raise SimulationError(f"sign-off header {header} does not exist")
    return Corner(name, vdd, f".include {header}"), netlist, folder


def spiceinit():
    osdi = PDK / "libs.tech/ngspice/osdi"
    return "set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))


# decks

@dataclass(frozen=True)
class Job:
    """One transient: its circuit, what it saves, when it stops, and a condition that may end it sooner."""
    title: str
    circuit: str
    vectors: tuple
    stop: float
    includes: tuple = ()
    until: tuple = ()       # (vector or "time", ">" or "<", value), all at once
    sources: tuple = ()     # (name, node, value): a number or "PWL(...)" to ground, altered between runs

    @property
    def circuit_key(self):
        """Jobs with the same key differ only in their sources' values, so one ngspice process runs them all."""
        # alter cannot turn a PWL source into a DC one, so the kind of each source is part of the circuit
        sources = tuple((name, node, is_pwl(value)) for name, node, value in self.sources)
        return self.title, self.circuit, self.vectors, self.includes, sources


def is_pwl(value):
    return value.upper().startswith("PWL(") and value.endswith(")")


def alter(name, value):
    if is_pwl(value):
        return f"alter @{name}[pwl] = [ {value[4:-1].strip()} ]"
    return f"alter {name} = {value}"


def deck(jobs, corner, max_step):
    """A deck that runs the jobs one after another, each writing wave0.txt, wave1.txt and so on."""
    first = jobs[0]
    if any(job.circuit_key != first.circuit_key for job in jobs):
        raise SimulationError("jobs of one deck must share their circuit")
    for path in first.includes:
        if not Path(path).exists():
            raise SimulationError(f"netlist {path} does not exist")
    lines = [f"* {first.title}", corner.header] + [f".include {path}" for path in first.includes]
    lines += [f"{name} {node} 0 {value}" for name, node, value in first.sources]
    lines += [first.circuit.rstrip("\n"), ".control", "set wr_singlescale"]
    for index, job in enumerate(jobs):
        if index:
            lines += [alter(name, value) for name, _, value in job.sources]
        # delete clears the last run's stop conditions, and destroy drops its wave, so a failed run writes none
        lines.append("delete all")
        if job.until:
            # A stop met at the run's last point stays pending and ends the next run at once, so none may hold there.
            until = list(job.until) + [("time", "<", job.stop * (1 - 1e-9))]
            lines.append("stop " + " ".join(f"when {vector} {sense} {value:.12g}" for vector, sense, value in until))
        lines += [f"tran {PRINT_STEP:g} {job.stop:.6g} 0 {max_step:g}",
                  f"wrdata wave{index}.txt {' '.join(job.vectors)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waves

def read_wave(path, vectors):
    columns = {name: [] for name in ["time"] + list(vectors)}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(vectors) + 1:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}: unreadable line {line!r}") from None
        for name, number in zip(columns, numbers):
            columns[name].append(number)
    if len(columns["time"]) < MIN_POINTS:
        raise SimulationError(f"{path}: too few points")
    return columns


def ended_by_condition(columns, until):
    if not until:
        return False
    for vector, sense, value in until:
        last = columns["time"][-1] if vector == "time" else columns[vector][-1]
        if not (last > value if sense == ">" else last < value):
            return False
    return True


def check_length(columns, job, folder):
    end = columns["time"][-1]
    if end < job.stop * (1 - 1e-6) and not ended_by_condition(columns, job.until):
        raise SimulationError(f"ngspice stopped at {end:.4g} s of {job.stop:.4g} s in {folder}")


# slots: one limit on running ngspice processes, shared by every runner that uses the same folder

def slots_folder():
    return Path(os.environ.get("SKBIAS_NGSPICE_SLOTS", ROOT / "build/ngspice/slots"))


class Slot:
    def __init__(self, folder, count):
        self.folder, self.count, self.handle = Path(folder), count, None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(self.count):
                handle = open(self.folder / f"slot{index}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return index
            time.sleep(0.02)

    def __exit__(self, *exception):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


# runs: one folder a slot, one ngspice thread a run

@dataclass(frozen=True)
class Settings:
    corner: Corner
    folder: Path
    slots: Path
    slot_count: int
    max_step: float
    program: str


def run_folder(base, slot):
    folder = Path(base) / f"run{slot}"
    if not (folder / ".spiceinit").exists():
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
    return folder


def simulate(settings, jobs):
    text = deck(jobs, settings.corner, settings.max_step)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # the run folder belongs to the slot, so it is written and read while the slot is held
    with Slot(settings.slots, settings.slot_count) as slot:
        folder = run_folder(settings.folder, slot)
        (folder / "bench.sp").write_text(text)
        waves = [folder / f"wave{index}.txt" for index in range(len(jobs))]
        for wave in folder.glob("wave*.txt"):
            wave.unlink()
        result = subprocess.run([settings.program, "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                                env=env)
        (folder / "bench.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode})")
        columns = []
        for index, (job, wave) in enumerate(zip(jobs, waves)):
            if not wave.exists():
                raise SimulationError(f"ngspice wrote no wave for run {index} of {len(jobs)} in {folder}")
            columns.append(read_wave(wave, job.vectors))
    for job, wave in zip(jobs, columns):
        check_length(wave, job, folder)
    return columns


def batches(jobs, workers):
    """Jobs of one circuit in runs of one ngspice process each, about one run a worker."""
    groups = {}
    for index, job in enumerate(jobs):
        groups.setdefault(job.circuit_key, []).append(index)
    runs = []
    for indices in groups.values():
        size = -(-len(indices) // workers)
        runs += [indices[start:start + size] for start in range(0, len(indices), size)]
    return runs


class Runner:
    def __init__(self, corner, folder, workers=None, max_step=MAX_STEP, slots=None, slot_count=None,
                 program="ngspice"):
        self.workers = workers or cores()
        self.settings = Settings(corner, Path(folder), Path(slots or slots_folder()), slot_count or cores(),
                                 max_step, program)
        self.count = 0
        self.processes = 0

    def run(self, jobs):
        """Waves of the jobs, in order, as {vector: [values]} with "time"."""
        jobs = list(jobs)
        runs = batches(jobs, self.workers)
        self.count += len(jobs)
        self.processes += len(runs)
        task = functools.partial(simulate, self.settings)
        work = [[jobs[index] for index in run] for run in runs]
        if self.workers <= 1 or len(work) <= 1:
            results = [task(run) for run in work]
        else:
            with multiprocessing.Pool(min(self.workers, len(work))) as pool:
                results = pool.map(task, work)
        waves = [None] * len(jobs)
        for run, columns in zip(runs, results):
            for index, wave in zip(run, columns):
                waves[index] = wave
        return waves
