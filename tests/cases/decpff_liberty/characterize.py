# ngspice runs behind the numbers of skb_decpff_1.lib
#
#     python3 tests/cases/decpff_liberty/characterize.py [--out build/decpff_liberty/char]

import argparse
import concurrent.futures
import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
NETLIST = ROOT / "spice/skb_decpff_1.spice"
VDD = 1.2
PRELOAD_SLEW = 50e-12

# Q dips when D moves and CLK stands still (by coupling from S_N, or by charge sharing into the
# output stack while CLK is low), and the weak keeper takes nanoseconds to restore it. So D takes
# its first level 4 ns before the measured clock edge at EDGE_AT, and Q is watched from the first
# of the two edges that race.
EDGE_AT = 6e-9
DATA_AT = 2e-9
FAR = 2e-9

# Clock to Q takes three points on each axis, so that bilinear lookup halfway between entries stays
# well inside 5% of ngspice. Constraints and pulse widths are read at the lightest load.
CLOCK_SLEWS = [0.0186e-9, 0.0966e-9, 0.174e-9]
LOADS = [0.001e-12, 0.012e-12, 0.0234e-12]
CONSTRAINT_SLEWS = [0.0186e-9, 0.174e-9]

# A run is judged against one with the data edge 2 ns (FAR) away. Set-up and hold are where the
# cell first pushes clock-to-Q out by 10%, or lets Q move 10% of the swing further than there.
PUSH_OUT = 1.10
GLITCH = 0.10

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi '{PDK}/osdi/psp103.osdi'
osdi '{PDK}/osdi/psp103_nqs.osdi'
"""


def ramp(slew):
    return slew / 0.6


def pwl(start, edges):
    """edges: (time of the 50% point, new level, 20-80% slew)."""
    points, level = [(0.0, start)], start
    for at, new, slew in sorted(edges):
        if new == level:
            continue
        half = ramp(slew) / 2
        points += [(at - half, level * VDD), (at + half, new * VDD)]
        level = new
    points[0] = (0.0, start * VDD)
    return "pwl(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


def clock_edges(edge, slew):
    """Two preload edges (or one), then the measured edge at EDGE_AT. edge 1 is rising."""
    if edge == 1:
        return [(0.5e-9, 1, PRELOAD_SLEW), (1.5e-9, 0, PRELOAD_SLEW), (EDGE_AT, 1, slew)]
    return [(1.5e-9, 1, PRELOAD_SLEW), (EDGE_AT, 0, slew)]


def deck(name, clock, data, load, end=1.5e-9):
    return f"""* {name}
.lib {PDK}/models/cornerMOSlv.lib mos_tt
.include {NETLIST}
.temp 25
.option reltol=1e-4
vdd VDD 0 {VDD}
vss VSS 0 0
xdut D CLK Q VDD VSS VDD VSS skb_decpff_1
cl Q 0 {load:.6e}
vclk CLK 0 {clock}
vd D 0 {data}
.control
tran 1p {EDGE_AT + end:.4e} 0 2p
wrdata wave.txt v(CLK) v(D) v(Q) i(vd) i(vclk)
.endc
.end
"""


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # A few runs stop with "timestep too small" at a breakpoint. Another step setting gets past it.
    for steps in ("1p {} 0 2p", "5p {} 0 5p", "1p {} 0 1p"):
        (folder / "wave.txt").unlink(missing_ok=True)
        (folder / "tb.sp").write_text(re.sub(r"tran 1p (\S+) 0 2p", lambda match: "tran " + steps.format(match[1]), text))
        done = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "ngspice.log").write_text(done.stdout + done.stderr)
        if done.returncode == 0 and "aborted" not in done.stdout and (folder / "wave.txt").exists():
            break
    else:
        raise RuntimeError(f"ngspice failed in {folder}")
    columns = np.loadtxt(folder / "wave.txt")
    return {"t": columns[:, 0], "q": columns[:, 5], "i_d": columns[:, 7], "i_clk": columns[:, 9]}


def crossings(time, volts, level, rising):
    above = volts > level
    at = np.nonzero(above[1:] != above[:-1])[0]
    at = [k for k in at if above[k + 1] == rising]
    return [time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k]) for k in at]


def judge(wave, start, expected, since, watch=None):
    """(Q ends right, clock-to-Q from `since` or None, largest excursion from the expected rail after `watch`)."""
    time, q = wave["t"], wave["q"] / VDD
    ends_right = abs(q[-1] - expected) < 0.1
    after = time >= since
    watched = time >= (since if watch is None else watch)
    delay = None
    if start != expected:
        found = crossings(time[after], q[after], 0.5, expected == 1)
        delay = found[-1] - since if found and ends_right else None
        settled = np.nonzero(watched & (abs(q - expected) < 0.1))[0]
        excursion = abs(q[settled[0]:] - expected).max() if len(settled) else 1.0
    else:
        excursion = abs(q[watched] - expected).max()
    return ends_right, delay, excursion


def slew_of(wave, since, rising):
    time, q = wave["t"], wave["q"] / VDD
    after = time >= since
    low, high = (crossings(time[after], q[after], level, rising)[-1] for level in (0.2, 0.8))
    return abs(high - low)


# Clock to Q

def delay_run(args):
    out, edge, q_rises, slew, load = args
    start = 1 - q_rises
    data = pwl(start, [(DATA_AT, q_rises, PRELOAD_SLEW)])
    wave = simulate(out, deck("clock to Q", pwl(0, clock_edges(edge, slew)), data, load))
    ok, delay, _ = judge(wave, start, q_rises, EDGE_AT)
    if not ok or delay is None:
        return None
    return delay, slew_of(wave, EDGE_AT, q_rises)


# Set-up, hold and pulse width

def race_run(out, edge, kind, rising_data, start, gap, data_slew, clock_slew, load=LOADS[0]):
    """kind setup: D moves gap before the clock edge. kind hold: D holds the old level until gap after it."""
    new = int(rising_data)
    moves = EDGE_AT - gap if kind == "setup" else EDGE_AT + gap
    stored = new if kind == "setup" else 1 - new
    data_edges = [(DATA_AT, 1 - new, PRELOAD_SLEW), (moves, new, data_slew)]
    wave = simulate(out, deck(kind, pwl(0, clock_edges(edge, clock_slew)), pwl(start, data_edges), load, end=FAR + 1.5e-9))
    return judge(wave, start, stored, EDGE_AT, watch=min(moves, EDGE_AT) - ramp(max(data_slew, clock_slew)) / 2)


def race_limit(out, edge, kind, rising_data, start, data_slew, clock_slew):
    far = race_run(out / "far", edge, kind, rising_data, start, FAR, data_slew, clock_slew)
    if not far[0]:
        return None

    def passes(gap):
        ends_right, delay, excursion = race_run(out / "near", edge, kind, rising_data, start, gap, data_slew, clock_slew)
        if not ends_right:
            return False
        if far[1] is not None and (delay is None or delay > PUSH_OUT * far[1]):
            return False
        return excursion <= far[2] + GLITCH

    try:
        return bisect(passes)
    except RuntimeError as error:
        raise RuntimeError(f"{out}: {error}") from None


def bisect(passes, low=-0.4e-9, high=0.6e-9, resolution=0.5e-12):
    if not passes(high):
        raise RuntimeError("the cell fails even at the top of the search range")
    if passes(low):
        return low
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    return high


def constraint_run(args):
    out, edge, kind, rising_data, data_slew, clock_slew = args
    limits = [race_limit(out / f"q{start}", edge, kind, rising_data, start, data_slew, clock_slew) for start in (0, 1)]
    return None if None in limits else max(limits)


def pulse_run(args):
    """A lone clock pulse (high_phase: up then down) with D held at the other level from Q."""
    out, high_phase, clock_slew = args
    limits = []
    for start in (0, 1):
        folder = out / f"q{start}"
        if high_phase:
            preload = [(1.0e-9, 1, PRELOAD_SLEW), (2.0e-9, 0, PRELOAD_SLEW)]
        else:
            preload = [(1.0e-9, 1, PRELOAD_SLEW)]
        data = pwl(start, [(2.5e-9, 1 - start, PRELOAD_SLEW)])

        def clock(width):
            return pwl(0, preload + [(EDGE_AT, high_phase, clock_slew), (EDGE_AT + width, 1 - high_phase, clock_slew)])

        wide = judge(simulate(folder / "far", deck("pulse", clock(1e-9), data, LOADS[0])), start, 1 - start, EDGE_AT)
        if wide[1] is None or wide[1] > 0.5e-9:
            # the first edge did not store D, so this start says nothing about the pulse
            continue

        def passes(width):
            ends_right, delay, _ = judge(simulate(folder / "near", deck("pulse", clock(width), data, LOADS[0])), start, 1 - start, EDGE_AT)
            return ends_right and delay is not None and delay <= PUSH_OUT * wide[1]

        limits.append(bisect(passes, low=ramp(clock_slew) + 1e-12, high=1e-9))
    return max(limits, default=None)


# Pin capacitance

def capacitance_run(args):
    """Charge drawn through the pin on a rise and on a fall, each over the swing, with the clock still."""
    out, pin = args
    if pin == "D":
        clock = pwl(0, [(0.5e-9, 1, PRELOAD_SLEW), (1.5e-9, 0, PRELOAD_SLEW)])
        data = pwl(0, [(2.0e-9, 1, PRELOAD_SLEW), (3.0e-9, 0, PRELOAD_SLEW)])
        current = "i_d"
    else:
        clock = pwl(0, [(2.0e-9, 1, PRELOAD_SLEW), (3.0e-9, 0, PRELOAD_SLEW)])
        data = pwl(0, [])
        current = "i_clk"
    wave = simulate(out, deck("capacitance", clock, data, LOADS[0]))
    values = []
    for low, high in ((1.8e-9, 2.8e-9), (2.8e-9, 3.8e-9)):
        window = (wave["t"] >= low) & (wave["t"] <= high)
        values.append(abs(np.trapezoid(wave[current][window], wave["t"][window])) / VDD)
    return values


def scaled(value, scale):
    if value is None:
        return None
    if isinstance(value, (list, tuple)):
        return [scaled(item, scale) for item in value]
    return round(float(value) * scale, 5)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/decpff_liberty/char")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out, results = args.out.resolve(), {}

    # The schematic is still being sized, so every run reads one frozen copy of it.
    global NETLIST
    out.mkdir(parents=True, exist_ok=True)
    NETLIST = out / "skb_decpff_1.spice"
    shutil.copyfile(ROOT / "spice/skb_decpff_1.spice", NETLIST)
    results["netlist_sha256"] = hashlib.sha256(NETLIST.read_bytes()).hexdigest()

    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        # clock to Q on both edges, and each cell's midpoint against bilinear lookup
        arcs = list(itertools.product((1, 0), (1, 0)))
        grid = list(itertools.product(range(len(CLOCK_SLEWS)), range(len(LOADS))))
        cells = list(itertools.product(range(len(CLOCK_SLEWS) - 1), range(len(LOADS) - 1)))
        jobs = {(arc, i, j): (out / f"delay_e{arc[0]}_q{arc[1]}_{i}{j}", *arc, CLOCK_SLEWS[i], LOADS[j]) for arc in arcs for i, j in grid}
        jobs |= {(arc, i + 0.5, j + 0.5): (out / f"delay_e{arc[0]}_q{arc[1]}_{i}{j}_mid", *arc,
                                           np.mean(CLOCK_SLEWS[i:i + 2]), np.mean(LOADS[j:j + 2])) for arc in arcs for i, j in cells}
        found = dict(zip(jobs, pool.map(delay_run, jobs.values())))
        for arc in arcs:
            name = f"{'rising' if arc[0] else 'falling'}_edge/{'rise' if arc[1] else 'fall'}"
            if any(found[arc, i, j] is None for i, j in grid):
                results[name] = None
                continue
            table = np.array([[found[arc, i, j] for j in range(len(LOADS))] for i in range(len(CLOCK_SLEWS))])
            errors = [(np.mean(table[i:i + 2, j:j + 2], axis=(0, 1)) / found[arc, i + 0.5, j + 0.5] - 1) * 100 for i, j in cells]
            results[name] = {"delay_ns": scaled(table[..., 0].tolist(), 1e9), "transition_ns": scaled(table[..., 1].tolist(), 1e9),
                             "midpoint_error_pct": np.abs(errors).max(axis=0).round(2).tolist()}

        # set-up and hold, D rising (rise_constraint) and falling, on both edges
        kinds = list(itertools.product((1, 0), ("setup", "hold"), (True, False)))
        grid = list(itertools.product(range(len(CONSTRAINT_SLEWS)), repeat=2))
        jobs = [(out / f"{kind}_e{edge}_d{int(rising_data)}_{i}{j}", edge, kind, rising_data, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j])
                for edge, kind, rising_data in kinds for i, j in grid]
        found = iter(pool.map(constraint_run, jobs))
        for edge, kind, rising_data in kinds:
            name = f"{kind}_{'rising' if edge else 'falling'}/{'rise' if rising_data else 'fall'}_ns"
            values = [next(found) for _ in grid]
            results[name] = None if None in values else scaled(np.array(values).reshape(len(CONSTRAINT_SLEWS), -1).tolist(), 1e9)

        # pulse width, high and low phase
        jobs = [(out / f"pulse_h{high_phase}_{j}", high_phase, slew) for high_phase in (1, 0) for j, slew in enumerate(CONSTRAINT_SLEWS)]
        found = iter(pool.map(pulse_run, jobs))
        for high_phase in (1, 0):
            results[f"min_pulse_width/{'high' if high_phase else 'low'}_ns"] = [scaled(next(found), 1e9) for _ in CONSTRAINT_SLEWS]

        # pin capacitance
        for pin, values in zip(("D", "CLK"), pool.map(capacitance_run, [(out / f"cap_{pin}", pin) for pin in ("D", "CLK")])):
            results[f"capacitance/{pin}_pf"] = scaled(values, 1e12)

    (out / "results.json").write_text(json.dumps(results, indent=1))
    for name, value in results.items():
        print(name, json.dumps(value))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
