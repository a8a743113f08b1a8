#!/usr/bin/env python3
"""Flip-flop benches for skb_decpff_1 and the kit's sg13g2_dfrbpq_1: python3 benches/flop.py BENCH [--cell NAME]"""

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skbias import ngspice  # noqa: E402

KIT_SPICE = ngspice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOAD_SPICE = ROOT / "spice/skb_inv_1.spice"

# bias points as (name, VPW, VNW above VDD); forward bias is VPW above VSS or VNW below VDD
BIAS = [("zero", 0.0, 0.0), ("reverse", -0.4, 0.4), ("forward", 0.05, -0.05),
        ("nmos_reverse", -0.4, -0.05), ("pmos_reverse", 0.05, 0.4)]
RACE_BIAS = BIAS

# stated set-up times of skb_decpff_1 in ps, the data edge before the clock edge
SETUP = {"rise": 350.0, "fall": 350.0}

SLEW = 30e-12          # input ramp, 0 to 100 %
AFTER = 0.5e-9         # simulated time after the measured edge, unless Q settles sooner
SETTLED = 0.05         # Q within this share of VDD of its new rail, with the window closed, ends a capture
PUSHOUT = 1.10         # capture: clock-to-Q at most this over its early-data value
STEP = 25e-12          # coarse set-up grid
REFINE = 4             # halving steps after the grid
HOLD_STEPS = 7
HOLD_RANGE = (-60e-12, 196e-12)
LOAD = 4


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    name: str
    ports: str              # the subcircuit's ports, named as our sources
    edges: tuple
    bias: bool              # has VPW and VNW
    window: dict = None     # closing node of each edge's window
    half: float = 1.0e-9    # the conditioning edge that loads the old data comes this long before the measured one
    early: float = 500e-12  # set-up of early data
    grid: tuple = (-100e-12, 400e-12)

    @property
    def edge_time(self):
        return self.half + 0.3e-9

    @property
    def setups(self):
        low, high = self.grid
        return [low + step * STEP for step in range(int(round((high - low) / STEP)) + 1)]


FLOPS = {
    "skb_decpff_1": Flop("skb_decpff_1", "D CLK Q VDD VSS VNW VPW", ("rise", "fall"), True,
                         {"rise": "nd", "fall": "ck4"}),
    "sg13g2_dfrbpq_1": Flop("sg13g2_dfrbpq_1", "Q CLK D VDD VDD VSS", ("rise",), False,
                            half=1.4e-9, early=600e-12, grid=(-50e-12, 400e-12)),
}


# simulation context

@dataclass
class Context:
    flop: Flop
    corner: str
    vdd: float
    netlist: Path
    runner: ngspice.Runner


def context(args):
    flop = FLOPS.get(args.cell)
    if flop is None:
        raise BenchError(f"unknown cell {args.cell}; known: {' '.join(FLOPS)}")
    signoff = ngspice.signoff_bench()
    if signoff is not None:
        corner, netlist, folder = signoff
    else:
        corner = ngspice.corner(args.corner)
        netlist = Path(args.netlist) if args.netlist else (
            KIT_SPICE if flop.name.startswith("sg13g2_") else ROOT / "spice" / f"{flop.name}.spice")
        folder = Path(args.out or ROOT / "build/benches" / f"{args.bench}-{flop.name}-{corner.name}")
    if not netlist.exists():
        raise BenchError(f"netlist {netlist} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    runner = ngspice.Runner(corner, folder, workers=args.jobs, max_step=args.max_step * 1e-12)
    return Context(flop, corner.name, corner.vdd, netlist, runner)


# decks

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def ramps(start, changes, vdd):
    """Piecewise-linear source from a start level and (time, level) changes, each a ramp centred on time."""
    points = [(0.0, start * vdd)]
    level = start
    for time, new in changes:
        if new == level:
            continue
        points += [(time - SLEW / 2, level * vdd), (time + SLEW / 2, new * vdd)]
        level = new
    return pwl(points)


def deck(ctx, clock, data, stop, bias=("zero", 0.0, 0.0), probes=(), supplies=False, drivers=False, light=False,
         until=()):
    flop, vdd = ctx.flop, ctx.vdd
    _, vpw, vnw = bias
    lines = [f"vdd VDD 0 {vdd}", "vss VSS 0 0"]
    sources = []
    if flop.bias:
        sources += [("vnw", "VNW", f"{vdd + vnw:.4f}"), ("vpw", "VPW", f"{vpw:.4f}")]
    if drivers:
        # the clock and data reach the cell through inverters on supplies of their own
        sources += [("vclk", "CLKB", clock), ("vd", "DB", data)]
        lines += [f"vddclk VDDCLK 0 {vdd}", f"vddd VDDD 0 {vdd}",
                  "xclk CLKB CLK VDDCLK VSS VDDCLK VSS skb_inv_1",
                  "xd DB D VDDD VSS VDDD VSS skb_inv_1"]
    else:
        sources += [("vclk", "CLK", clock), ("vd", "D", data)]
    lines.append(f"xdut {flop.ports} {flop.name}")
    if light:
        # the next stage of a shift register: its D on Q, its clock held
        nodes = {"D": "Q", "CLK": "VSS", "Q": "next_q"}
        lines.append(f"xnext {' '.join(nodes.get(port, port) for port in flop.ports.split())} {flop.name}")
    else:
        lines += [f"xload{index} Q load{index} VDD VSS VDD VSS skb_inv_1" for index in range(LOAD)]
    vectors = ["v(CLK)", "v(D)", "v(Q)"] + [f"v(xdut.{node})" for node in probes]
    if supplies:
        vectors += ["i(vdd)"] + (["i(vnw)", "i(vpw)"] if flop.bias else [])
        vectors += ["i(vddclk)", "i(vddd)"] if drivers else []
    return ngspice.Job(f"{flop.name} bench", "\n".join(lines), tuple(vectors), stop, (ctx.netlist, LOAD_SPICE),
                       tuple(until), tuple(sources))


def run_all(ctx, jobs):
    return ctx.runner.run(jobs)


# waveforms

def crossings(wave, vector, level, start=0.0, stop=None):
    """(time, rising) of every crossing of level in [start, stop]."""
    times, values = wave["time"], wave[vector]
    found = []
    for index in range(1, len(times)):
        if times[index] < start or (stop is not None and times[index - 1] > stop):
            continue
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level) and before != after:
            time = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
            found.append((time, after > before))
    return found


def value_at(wave, vector, time):
    times, values = wave["time"], wave[vector]
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def energy(wave, vector, volts, start, stop):
    """Energy delivered by a supply between two times, in J (ngspice's current into its + node is negative)."""
    times, currents = wave["time"], wave[vector]
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high > low:
            total += -0.5 * (currents[index - 1] + currents[index]) * volts * (high - low)
    return total


# one capture

def edge_clock(flop, edge, vdd):
    """The clock up to the measured edge, after one conditioning edge that loads the old data."""
    at, half = flop.edge_time, flop.half
    if flop.edges == ("rise",):
        return ramps(0, [(at - half, 1), (at - half / 2, 0), (at, 1)], vdd)
    start = 1 if edge == "rise" else 0
    return ramps(start, [(at - half, 1 - start), (at, start)], vdd)


def settled(ctx, edge, old, hold=None):
    """Stop conditions of a capture: past the edge and the data's return, the window closed, Q at its new rail."""
    at, vdd = ctx.flop.edge_time, ctx.vdd
    until = [("time", ">", at + max(hold or 0.0, 0.0) + SLEW)]
    if ctx.flop.window:
        until.append((f"v(xdut.{ctx.flop.window[edge]})", "<", vdd / 2))
    until.append(("v(Q)", ">", (1 - SETTLED) * vdd) if old == 0 else ("v(Q)", "<", SETTLED * vdd))
    return until


def capture_job(ctx, edge, old, setup, hold=None, bias=BIAS[0], light=False):
    at = ctx.flop.edge_time
    changes = [(at - setup, 1 - old)]
    if hold is not None:
        changes.append((at + hold, old))
    probes = [ctx.flop.window[edge]] if ctx.flop.window else []
    return deck(ctx, edge_clock(ctx.flop, edge, ctx.vdd), ramps(old, changes, ctx.vdd), at + AFTER, bias, probes,
                light=light, until=settled(ctx, edge, old, hold))


def judge_capture(ctx, wave, old):
    """Clock-to-Q in s of a correct capture, or None when Q ends wrong."""
    new = 1 - old
    half = ctx.vdd / 2
    at = ctx.flop.edge_time
    end = value_at(wave, "v(Q)", at + AFTER - 1e-12)
    if abs(end - new * ctx.vdd) > 0.1 * ctx.vdd:
        return None
    toward = [time for time, rising in crossings(wave, "v(Q)", half, at) if rising == bool(new)]
    if not toward:
        return None
    return toward[-1] - at


def clock_to_q(ctx, cases, light=False):
    """cases: (edge, old, setup, hold, bias); returns clock-to-Q in s or None, in order."""
    jobs = [capture_job(ctx, edge, old, setup, hold, bias, light) for edge, old, setup, hold, bias in cases]
    waves = run_all(ctx, jobs)
    return [judge_capture(ctx, wave, case[1]) for wave, case in zip(waves, cases)]


# figures

def emit(name, value, digits=1):
    print(f"{name} = {value:.{digits}f}")


def ps(seconds):
    return seconds * 1e12


def data_to_q_curves(ctx, bias=BIAS[0]):
    """Clock-to-Q over the coarse set-up grid, for each edge and old value: {(edge, old): {setup: cq or None}}."""
    curves = {(edge, old): {} for edge in ctx.flop.edges for old in (0, 1)}
    setups = sorted(set(ctx.flop.setups) | {ctx.flop.early})
    add_points(ctx, curves, [(edge, old, setup) for edge, old in curves for setup in setups], bias)
    return curves


def add_points(ctx, curves, wanted, bias=BIAS[0]):
    cases = [(edge, old, setup, None, bias) for edge, old, setup in wanted if setup not in curves[(edge, old)]]
    for case, cq in zip(cases, clock_to_q(ctx, cases)):
        curves[(case[0], case[1])][case[2]] = cq


def best_data_to_q(curve):
    """(D-to-Q, set-up) at the least D-to-Q of a curve, from correct captures only."""
    points = [(setup + cq, setup) for setup, cq in curve.items() if cq is not None]
    if not points:
        raise BenchError("no set-up on the grid captured")
    return min(points)


def refine(ctx, curves, centres):
    """Halve the set-up step REFINE times, sampling either side of the (edge, old, set-up) that centres gives."""
    step = STEP
    for _ in range(REFINE):
        step /= 2
        wanted = {(edge, old, setup + sign * step) for edge, old, setup in centres(curves) for sign in (-1, 1)}
        add_points(ctx, curves, sorted(wanted))
    return curves


def search_centres(ctx, curves):
    """Each curve's least D-to-Q, and both data values at each edge's set-up of the t_D optimum."""
    centres = {(edge, old, best_data_to_q(curve)[1]) for (edge, old), curve in curves.items()}
    for edge, setup in optimum(curves, ctx.flop.edges)[1].items():
        centres |= {(edge, old, setup) for old in (0, 1)}
    return sorted(centres)


def emit_paths(ctx, curves):
    worst = 0.0
    for edge in ctx.flop.edges:
        up, _ = best_data_to_q(curves[(edge, 0)])
        down, _ = best_data_to_q(curves[(edge, 1)])
        emit(f"d_rise_clk_{edge}_ps", ps(up))
        emit(f"d_fall_clk_{edge}_ps", ps(down))
        worst = max(worst, abs(up - down) / max(up, down) * 100)
    rise = max(best_data_to_q(curves[(edge, 0)])[0] for edge in ctx.flop.edges)
    fall = max(best_data_to_q(curves[(edge, 1)])[0] for edge in ctx.flop.edges)
    emit("d_rise_ps", ps(rise))
    emit("d_fall_ps", ps(fall))
    emit("mismatch_pct", worst, 2)


def edge_curve(curves, edge):
    """Clock-to-Q of an edge at each set-up, the slower of the two data values; None if either fails."""
    rise, fall = curves[(edge, 0)], curves[(edge, 1)]
    curve = {}
    for setup in set(rise) & set(fall):
        if rise[setup] is not None and fall[setup] is not None:
            curve[setup] = max(rise[setup], fall[setup])
    return curve


def optimum(curves, edges):
    """(t_D, set-up of each edge) over every sampled pair of set-up times."""
    if edges == ("rise",):
        curve = edge_curve(curves, "rise")
        if not curve:
            raise BenchError("no set-up captured both data values")
        delay, setup = min((setup + cq, setup) for setup, cq in curve.items())
        return delay, {"rise": setup}
    rise, fall = edge_curve(curves, "rise"), edge_curve(curves, "fall")
    if not rise or not fall:
        raise BenchError("no set-up captured both data values on both edges")
    best = None
    for setup_rise, setup_fall in itertools.product(rise, fall):
        delay = max(setup_fall + rise[setup_rise], setup_rise + fall[setup_fall])
        if best is None or delay < best[0]:
            best = (delay, {"rise": setup_rise, "fall": setup_fall})
    return best


def pushout_setup(curve, early):
    """Least set-up whose clock-to-Q is within the push-out bound, from the sampled points."""
    passing = [setup for setup, cq in curve.items() if cq is not None and cq <= PUSHOUT * early]
    if not passing:
        raise BenchError("no sampled set-up meets the push-out bound")
    return min(passing)


def emit_timing(ctx, curves):
    delay, setups = optimum(curves, ctx.flop.edges)
    emit("t_d_ps", ps(delay))
    for edge in ctx.flop.edges:
        curve = edge_curve(curves, edge)
        early = curve.get(ctx.flop.early)
        if early is None:
            raise BenchError(f"early data did not capture at the {edge} edge")
        emit(f"setup_opt_{edge}_ps", ps(setups[edge]))
        emit(f"cq_opt_{edge}_ps", ps(curve[setups[edge]]))
        emit(f"cq_early_{edge}_ps", ps(early))
        emit(f"pushout_{edge}_pct", (curve[setups[edge]] / early - 1) * 100)
        # each data value keeps its own clock-to-Q within the bound, as a Liberty set-up must
        bound = max(pushout_setup(curves[(edge, old)], curves[(edge, old)][ctx.flop.early]) for old in (0, 1))
        emit(f"setup_pushout_{edge}_ps", ps(bound))


def bench_paths(ctx):
    """Path delays and t_D from one set of D-to-Q curves: the coarse grid, then REFINE halving steps."""
    curves = refine(ctx, data_to_q_curves(ctx), lambda curves: search_centres(ctx, curves))
    emit_paths(ctx, curves)
    emit_timing(ctx, curves)


def bench_window(ctx):
    if not ctx.flop.window:
        raise BenchError(f"{ctx.flop.name} has no window to measure")
    cases, jobs = [], []
    for bias in BIAS:
        for edge in ctx.flop.edges:
            for old in (0, 1):
                cases.append((bias, edge, old))
                jobs.append(capture_job(ctx, edge, old, SETUP[edge] * 1e-12, None, bias))
    least = None
    for (bias, edge, old), wave in zip(cases, run_all(ctx, jobs)):
        cq = judge_capture(ctx, wave, old)
        if cq is None:
            raise BenchError(f"bit lost: D {'rises' if old == 0 else 'falls'} at the stated set-up of the {edge} "
                             f"edge, bias {bias[0]}")
        node = f"v(xdut.{ctx.flop.window[edge]})"
        at = ctx.flop.edge_time
        closing = [time for time, rising in crossings(wave, node, ctx.vdd / 2, at) if not rising]
        if not closing:
            raise BenchError(f"the {edge} window never closed ({node})")
        margin = closing[0] - (at + cq)
        print(f"* {bias[0]} {edge} D={1 - old}: clock-to-Q {ps(cq):.1f} ps, window closes {ps(closing[0] - at):.1f} ps")
        if least is None or margin < least[0]:
            least = (margin, bias[0], edge, 1 - old)
    emit("capture_margin_ps", ps(least[0]))
    print(f"* least at bias {least[1]}, {least[2]} edge, D = {least[3]}")


def hold_times(ctx, searches):
    """Hold of each (edge, old, early clock-to-Q, bias): bisected side by side, one batch of transients a step."""
    def passes(points):
        cases = [(edge, old, ctx.flop.early, point, bias) for (edge, old, _, bias), point in zip(searches, points)]
        return [cq is not None and cq <= PUSHOUT * early
                for cq, (_, _, early, _) in zip(clock_to_q(ctx, cases, light=True), searches)]

    lows, highs = [HOLD_RANGE[0]] * len(searches), [HOLD_RANGE[1]] * len(searches)
    for (edge, _, _, bias), at_low, at_high in zip(searches, passes(lows), passes(highs)):
        if at_low or not at_high:
            raise BenchError(f"hold search at the {edge} edge, bias {bias[0]}: not bracketed")
    for _ in range(HOLD_STEPS):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        for index, passed in enumerate(passes(middles)):
            if passed:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return highs


def bench_race(ctx):
    groups = [(bias, edge) for bias in RACE_BIAS for edge in ctx.flop.edges]
    # the least clock-to-Q is the one into the lightest load, one D input of the next stage
    early = clock_to_q(ctx, [(edge, old, ctx.flop.early, None, bias) for bias, edge in groups for old in (0, 1)],
                       light=True)
    searches = []
    for index, (bias, edge) in enumerate(groups):
        pair = early[2 * index: 2 * index + 2]
        if None in pair:
            raise BenchError(f"early data did not capture at the {edge} edge, bias {bias[0]}")
        searches += [(edge, old, cq, bias) for old, cq in zip((0, 1), pair)]
    holds = hold_times(ctx, searches)
    least = None
    for index, (bias, edge) in enumerate(groups):
        cq, hold = min(early[2 * index: 2 * index + 2]), max(holds[2 * index: 2 * index + 2])
        print(f"* {bias[0]} {edge}: clock-to-Q {ps(cq):.1f} ps, hold {ps(hold):.1f} ps")
        if least is None or cq - hold < least[0]:
            least = (cq - hold, bias[0], edge, cq, hold)
    emit("margin_ps", ps(least[0]))
    emit("cq_ps", ps(least[3]))
    emit("hold_ps", ps(least[4]))
    print(f"* least at bias {least[1]}, {least[2]} edge")


# long sequences

def sequence_clock(ctx, count, half):
    changes = [((index + 1) * half, (index + 1) % 2) for index in range(count)]
    return ramps(0, changes, ctx.vdd)


def function_pattern():
    """D at each edge, from the first (rising) one, so that every edge sees every pair of old and new values."""
    pattern = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0]
    seen = {(index % 2, pattern[index - 1], pattern[index]) for index in range(1, len(pattern))}
    if len(seen) != 8:
        raise BenchError(f"the function pattern covers only {len(seen)} of 8 edge and data cases")
    return pattern


def bench_function(ctx):
    half = 1.0e-9
    pattern = function_pattern()
    changes = [((index + 0.5) * half, value) for index, value in enumerate(pattern)]
    clock = sequence_clock(ctx, len(pattern), half)
    data = ramps(0, changes, ctx.vdd)
    # Q is read 0.45 half-periods after each edge, so the run ends soon after the last reading
    stop = (len(pattern) + 0.5) * half
    biases = BIAS if ctx.flop.bias else BIAS[:1]
    waves = run_all(ctx, [deck(ctx, clock, data, stop, bias) for bias in biases])
    errors = 0
    for bias, wave in zip(biases, waves):
        for index, value in enumerate(pattern):
            edge = (index + 1) * half
            if ctx.flop.edges == ("rise",) and index % 2:
                continue
            q = value_at(wave, "v(Q)", edge + 0.45 * half)
            if abs(q - value * ctx.vdd) > 0.1 * ctx.vdd:
                errors += 1
                print(f"* bias {bias[0]}: Q = {q:.3f} V after edge {index + 1}, D was {value}")
    print(f"* {len(biases)} bias points, {len(pattern)} edges each")
    emit("errors", errors, 0)


def bench_precharge(ctx):
    if not ctx.flop.window:
        raise BenchError(f"{ctx.flop.name} has no S_N node")
    half = 1.0e-9
    quiet = 10
    pattern = [1] * (1 + quiet) + [index % 2 for index in range(quiet)] + [0] * quiet
    changes = [((index + 0.5) * half, value) for index, value in enumerate(pattern)]
    stop = (len(pattern) + 0.9) * half
    wave = run_all(ctx, [deck(ctx, sequence_clock(ctx, len(pattern), half), ramps(0, changes, ctx.vdd), stop,
                              probes=["S_N"])])[0]
    def count(first, last):
        return len(crossings(wave, "v(xdut.S_N)", ctx.vdd / 2, first * half, last * half))

    # D for the edge at (index + 1) * half changes at (index + 0.5) * half
    ones = 1 + quiet
    print(f"* D = Q = 1 over edges 2 to {ones}, D toggling over the next {quiet}, D = Q = 0 over the last {quiet - 1}")
    emit("quiet_high_transitions", count(1.6, ones + 0.4), 0)
    emit("toggle_transitions", count(ones + 0.4, ones + quiet + 0.4), 0)
    emit("quiet_low_transitions", count(ones + quiet + 1.6, len(pattern) + 0.9), 0)


def bench_energy(ctx):
    """Energy per data bit at 50 % activity and 500 Mbit/s: the dual-edge cell is clocked at half the frequency."""
    bit = 2.0e-9
    bits = 16
    pattern = [(index // 2) % 2 for index in range(bits + 2)]
    dual = len(ctx.flop.edges) == 2
    half = bit if dual else bit / 2
    count = len(pattern) if dual else 2 * len(pattern)
    changes = [((index + 0.5) * bit + (0 if dual else half), 1 - value) for index, value in enumerate(pattern)]
    # drivers invert, so the sources carry the complement
    clock = ramps(1, [((index + 1) * half, index % 2) for index in range(count)], ctx.vdd)
    data = ramps(1, changes, ctx.vdd)
    stop = (count + 1) * half
    wave = run_all(ctx, [deck(ctx, clock, data, stop, supplies=True, drivers=True)])[0]
    start, end = 2 * bit + (0 if dual else half), (bits + 2) * bit + (0 if dual else half)
    cell = energy(wave, "i(vdd)", ctx.vdd, start, end)
    if ctx.flop.bias:
        cell += energy(wave, "i(vnw)", ctx.vdd, start, end) + energy(wave, "i(vpw)", 0.0, start, end)
    clock_energy = energy(wave, "i(vddclk)", ctx.vdd, start, end)
    data_energy = energy(wave, "i(vddd)", ctx.vdd, start, end)
    emit("cell_fj_per_bit", cell / bits * 1e15, 2)
    emit("clock_fj_per_bit", clock_energy / bits * 1e15, 2)
    emit("data_fj_per_bit", data_energy / bits * 1e15, 2)
    emit("energy_fj_per_bit", (cell + clock_energy + data_energy) / bits * 1e15, 2)


BENCHES = {"paths": bench_paths, "window": bench_window, "race": bench_race,
           "function": bench_function, "precharge": bench_precharge, "energy": bench_energy}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--cell", default="skb_decpff_1")
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    parser.add_argument("--netlist", help="outside signoff only")
    parser.add_argument("--out", help="outside signoff only")
    parser.add_argument("--jobs", type=int, default=ngspice.cores(), help="workers; ngspice runs share the cores")
    parser.add_argument("--max-step", type=float, default=ngspice.MAX_STEP * 1e12, help="transient step limit in ps")
    args = parser.parse_args(argv)
    try:
        ctx = context(args)
        print(f"* {args.bench} on {ctx.flop.name} at {ctx.corner}, {ctx.vdd} V, netlist {ctx.netlist}")
        BENCHES[args.bench](ctx)
        print(f"* {ctx.runner.count} transients in {ctx.runner.processes} ngspice runs, at a {args.max_step:g} ps "
              "step limit")
    except (BenchError, ngspice.SimulationError) as error:
        print(f"flop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
