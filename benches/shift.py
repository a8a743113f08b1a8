#!/usr/bin/env python3
"""Shift bench for the routed shiftreg8 on its RC-extracted netlist: python3 benches/shift.py [--corner C]"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flop  # noqa: E402
from skbias import ngspice, rcnet, spice  # noqa: E402

KIT_SPICE = ngspice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NETLIST = ROOT / "build/extracted/shiftreg8.spice"
BLOCK = "shiftreg8"
STAGES = 8

# The clock pin is driven by the kit's sg13g2_buf_8 from an ideal ramp, on a supply of its own so that its
# current is the clock net's charge.
CLOCK_BUFFER = "sg13g2_buf_8"
HALF = 1.0e-9
READ = 0.9              # Q is read this share of a half period after each edge, before the next one arrives
OUTPUT_LOAD = 2e-15     # on every Q pin

# zero bias and the two ends of the stated range, as (name, VPW, VNW above VDD)
BIAS = [("zero", 0.0, 0.0), ("reverse", -0.4, 0.4), ("forward", 0.05, -0.05)]

# Each corner runs zero bias and the end of the range that pushes it further: reverse bias at ss, where the
# flip-flop is slowest, and forward bias at ff, where the race is tightest. --all-bias runs all three.
CORNER_BIAS = {"tt": ("zero",), "ss": ("zero", "reverse"), "ff": ("zero", "forward")}

# Gated serial data at each edge, from the first (rising) one: the shortest pattern that gives every stage
# every old and new Q on both edges. SI stays high at the edge where EN gates a 0 in.
PATTERN = [0, 0, 0, 1, 1, 0, 1, 1, 0]
GATED = {5}


class BenchError(Exception):
    pass


@dataclass
class Context:
    corner: str
    vdd: float
    netlist: Path
    runner: ngspice.Runner
    bias: tuple = (BIAS[0],)


def context(args):
    signoff = ngspice.signoff_bench()
    if signoff is not None:
        corner, netlist, folder = signoff
    else:
        corner = ngspice.corner(args.corner)
        netlist = Path(args.netlist) if args.netlist else NETLIST
        folder = Path(args.out or ROOT / "build/benches" / f"shift-{corner.name}")
    if not netlist.exists():
        raise BenchError(f"netlist {netlist} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    runner = ngspice.Runner(corner, folder, workers=args.jobs, max_step=args.max_step * 1e-12)
    if args.all_bias:
        names = tuple(name for name, _, _ in BIAS)
    elif corner.name in CORNER_BIAS:
        names = CORNER_BIAS[corner.name]
    else:
        raise BenchError(f"no bias points for corner {corner.name}; known: {' '.join(CORNER_BIAS)}")
    return Context(corner.name, corner.vdd, netlist, runner, tuple(bias for bias in BIAS if bias[0] in names))


# the block's netlist

def ports(netlist):
    """The block's ports in the order of its .subckt line, continuation lines included."""
    for card in spice.cards(netlist.read_text()):
        fields = card.split()
        if fields[:2] == [".subckt", BLOCK]:
            return fields[2:]
    raise BenchError(f"{netlist} holds no .subckt {BLOCK}")


def clock_devices(netlist):
    """(drain, gate, source, kind, sizes) of every MOS whose gate is on the CLK net."""
    device = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np])mos\b(.*)$")
    for card in spice.cards(netlist.read_text()):
        match = device.match(card)
        if not match:
            continue
        drain, gate, source, kind, rest = match.groups()
        if gate == "CLK" or gate.startswith("CLK__"):
            yield drain, gate, source, kind, dict(re.findall(r"\b(w|l|m)=(\S+)", rest)), card


def clock_inputs(netlist):
    """Each stage's clock input node: the gate on CLK of the NMOS that drives the stage's ck1."""
    found = {}
    for drain, gate, source, kind, _, _ in clock_devices(netlist):
        if kind != "n":
            continue
        for node in (drain, source):
            stage = re.match(r"xstage(\d+)_ck1(__|$)", node)
            if stage:
                found.setdefault(int(stage.group(1)), set()).add(gate)
    missing = [stage for stage in range(STAGES) if stage not in found]
    if missing:
        raise BenchError(f"no clock input found for stage {', '.join(map(str, missing))}")
    several = [stage for stage, gates in found.items() if len(gates) != 1]
    if several:
        raise BenchError(f"stage {several[0]} has its clock inverter on {len(found[several[0]])} CLK nodes")
    return [found[stage].pop() for stage in range(STAGES)]


def clock_gate_area(netlist):
    """W times L in um2 of every gate on the clock net, by node."""
    area = {}
    for _, gate, _, _, sizes, card in clock_devices(netlist):
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"no w or l on the clock device: {card}")
        size = rcnet.number(sizes["w"]) * rcnet.number(sizes["l"]) * rcnet.number(sizes.get("m", "1")) * 1e12
        area[gate] = area.get(gate, 0.0) + size
    return area


# stimulus

def sequence():
    """Gated serial data for every edge: the pattern, then zeros until its last bit reaches the last stage."""
    return PATTERN + [0] * (STAGES - 1)


def expected(data, stage, edge):
    """Q of a stage after edge 1, 2, ...; None before the data has reached it."""
    index = edge - 1 - stage
    return data[index] if index >= 0 else None


def coverage(data):
    """Per stage, the (edge, old Q, new Q) cases its checked edges hold, with edge 0 rising and 1 falling."""
    cases = []
    for stage in range(STAGES):
        seen = set()
        for edge in range(2, len(data) + 1):
            old, new = expected(data, stage, edge - 1), expected(data, stage, edge)
            if old is not None and new is not None:
                seen.add(((edge - 1) % 2, old, new))
        cases.append(seen)
    return cases


def deck(ctx, block_ports, probes, bias):
    _, vpw, vnw = bias
    vdd = ctx.vdd
    data = sequence()
    edges = len(data)
    clock = flop.ramps(0, [((index + 1) * HALF, (index + 1) % 2) for index in range(edges)], vdd)
    serial = [1 if index in GATED else value for index, value in enumerate(data)]
    enable = [0 if index in GATED else 1 for index in range(edges)]
    # inputs change half-way between edges
    si = flop.ramps(0, [((index + 0.5) * HALF, value) for index, value in enumerate(serial)], vdd)
    en = flop.ramps(1, [((index + 0.5) * HALF, value) for index, value in enumerate(enable)], vdd)

    nodes = {"CLK": "CLK", "SI": "SI", "EN": "EN", "VDD": "VDD", "VSS": "VSS", "VNW": "VNW", "VPW": "VPW"}
    nodes.update({f"Q[{stage}]": f"Q{stage}" for stage in range(STAGES)})
    unknown = [port for port in block_ports if port not in nodes]
    if unknown or len(block_ports) != len(nodes):
        raise BenchError(f"unexpected ports of {BLOCK}: {' '.join(block_ports)}")
    # KLU solves this netlist four times faster than the default sparse solver, with the same waves
    lines = [".options klu", f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vddclk VDDCLK 0 {vdd}",
             f"xdriver CLKOUT CLKIN VDDCLK VSS {CLOCK_BUFFER}", "vpin CLKOUT CLK 0",
             f"xblock {' '.join(nodes[port] for port in block_ports)} {BLOCK}"]
    lines += [f"cq{stage} Q{stage} 0 {OUTPUT_LOAD:g}" for stage in range(STAGES)]
    sources = [("vnw", "VNW", f"{vdd + vnw:.4f}"), ("vpw", "VPW", f"{vpw:.4f}"), ("vclk", "CLKIN", clock),
               ("vsi", "SI", si), ("ven", "EN", en)]
    vectors = ["v(CLK)"] + [f"v(Q{stage})" for stage in range(STAGES)]
    vectors += [f"v(xblock.{node})" for node in probes] + ["i(vpin)"]
    stop = (edges + READ) * HALF + 10e-12
    return ngspice.Job(f"{BLOCK} shift bench", "\n".join(lines), tuple(vectors), stop, (ctx.netlist, KIT_SPICE),
                       (), tuple(sources))


# waveforms

def crossing(wave, vector, level, start, stop):
    """Time of the first crossing of level in [start, stop], or None."""
    found = flop.crossings(wave, vector, level, start, stop)
    return found[0][0] if found else None


def value_at(wave, vector, time):
    if time > wave["time"][-1]:
        raise BenchError(f"the wave ends at {wave['time'][-1]:.4g} s, before {time:.4g} s")
    return flop.value_at(wave, vector, time)


def errors(wave, data, vdd, name):
    count = 0
    for edge in range(1, len(data) + 1):
        for stage in range(STAGES):
            want = expected(data, stage, edge)
            if want is None:
                continue
            q = value_at(wave, f"v(Q{stage})", (edge + READ) * HALF)
            if abs(q - want * vdd) > 0.1 * vdd:
                count += 1
                print(f"* bias {name}: Q[{stage}] = {q:.3f} V after edge {edge}, expected {want}")
    return count


def arrivals(wave, probes, vdd, edge):
    """Clock arrival at every stage's clock input for one edge, in seconds."""
    times = []
    for node in probes:
        time = crossing(wave, f"v(xblock.{node})", vdd / 2, (edge - 0.3) * HALF, (edge + 0.5) * HALF)
        if time is None:
            raise BenchError(f"the clock at {node} does not cross half supply near edge {edge}")
        times.append(time)
    return times


def largest_spread(wave, probes, vdd, edges):
    """The largest spread of the clock arrivals over edges 1 to edges."""
    spread = 0.0
    for edge in range(1, edges + 1):
        times = arrivals(wave, probes, vdd, edge)
        spread = max(spread, max(times) - min(times))
    return spread


def charge(wave, start, stop):
    """Charge in coulombs that leaves the clock driver into the block's pin between two times."""
    times, currents = wave["time"], wave["i(vpin)"]
    total = 0.0
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        total += 0.5 * (currents[index] + currents[index - 1]) * (times[index] - times[index - 1])
    return total


def elmore(netlist, network, probes, clock_farads):
    """First moments of the extracted clock net, with the gate capacitance spread over the gates by area."""
    wiring = sum(network.caps.values())
    gates = clock_farads - wiring
    if gates <= 0:
        raise BenchError(f"the clock net takes {clock_farads * 1e15:.1f} fF, no more than its wiring "
                         f"({wiring * 1e15:.1f} fF)")
    area = clock_gate_area(netlist)
    total = sum(area.values())
    extra = {node: gates * size / total for node, size in area.items()}
    return rcnet.first_moments(network, "CLK", probes, extra), wiring, gates


def ps(seconds):
    return seconds * 1e12


def emit(name, value, digits=1):
    print(f"{name} = {value:.{digits}f}")


def bench(ctx):
    if not ctx.bias or ctx.bias[0][0] != "zero":
        raise BenchError("the bias points must start with zero bias")
    block_ports = ports(ctx.netlist)
    # C-only extraction puts every clock gate on one node, and the skew would be zero by construction
    try:
        network = rcnet.read_net(ctx.netlist, "CLK")
    except rcnet.NetError as error:
        raise BenchError(f"refused: {error}") from None
    probes = clock_inputs(ctx.netlist)

    data = sequence()
    for stage, cases in enumerate(coverage(data)):
        if len(cases) != 8:
            raise BenchError(f"the pattern gives stage {stage} only {len(cases)} of 8 edge and data cases")

    waves = ctx.runner.run([deck(ctx, block_ports, probes, bias) for bias in ctx.bias])
    counts = {}
    skew = 0.0
    for bias, wave in zip(ctx.bias, waves):
        counts[bias[0]] = errors(wave, data, ctx.vdd, bias[0])
        skew = max(skew, largest_spread(wave, probes, ctx.vdd, len(data)))

    # the zero-bias run at a late rising edge: arrivals and the clock net's charge
    zero = waves[0]
    edge = len(data) - 1 if (len(data) - 1) % 2 else len(data) - 2
    times = arrivals(zero, probes, ctx.vdd, edge)
    pin = crossing(zero, "v(CLK)", ctx.vdd / 2, (edge - 0.3) * HALF, (edge + 0.5) * HALF)
    clock_farads = charge(zero, (edge - 0.3) * HALF, (edge + 0.7) * HALF) / ctx.vdd
    moments, wiring, gates = elmore(ctx.netlist, network, probes, clock_farads)
    print(f"* {len(data)} edges at bias {', '.join(name for name, _, _ in ctx.bias)}; pattern cases 8 of 8 "
          "at every stage")
    for stage, (node, time) in enumerate(zip(probes, times)):
        print(f"* stage {stage}: clock input {node}, {ps(time - pin):.1f} ps after the pin at edge {edge}, "
              f"Elmore {ps(moments[node]):.2f} ps")
    print(f"* clock net: {clock_farads * 1e15:.1f} fF from the driver's charge, {wiring * 1e15:.1f} fF of it wiring")
    emit("errors", counts["zero"], 0)
    # at a corner with no end of the range, nothing is printed rather than a count of 0
    ends = [count for name, count in counts.items() if name != "zero"]
    if ends:
        emit("bias_errors", sum(ends), 0)
    for name, count in counts.items():
        print(f"* errors at bias {name}: {count}")
    emit("skew_ps", ps(skew), 2)
    emit("elmore_skew_ps", ps(rcnet.skew(moments)), 2)
    emit("clock_ff", clock_farads * 1e15, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    parser.add_argument("--netlist", help="outside signoff only")
    parser.add_argument("--out", help="outside signoff only")
    parser.add_argument("--jobs", type=int, default=ngspice.cores(), help="workers; ngspice runs share the cores")
    parser.add_argument("--all-bias", action="store_true", help="both ends of the bias range at every corner")
    parser.add_argument("--max-step", type=float, default=ngspice.MAX_STEP * 1e12, help="transient step limit in ps")
    args = parser.parse_args(argv)
    try:
        ctx = context(args)
        print(f"* shift bench on {BLOCK} at {ctx.corner}, {ctx.vdd} V, netlist {ctx.netlist}")
        bench(ctx)
        print(f"* {ctx.runner.count} transients in {ctx.runner.processes} ngspice runs, at a {args.max_step:g} ps "
              "step limit")
    except (BenchError, ngspice.SimulationError, rcnet.NetError) as error:
        print(f"shift.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
