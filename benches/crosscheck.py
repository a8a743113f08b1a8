#!/usr/bin/env python3
"""Second opinions on benches/flop.py: plain ngspice decks with .meas, python3 benches/crosscheck.py KIND ..."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125), "ff": ("ff", 1.32, -40)}
SLEW = 30e-12


def header(corner):
    process, vdd, temp = CORNERS[corner]
    models = PDK / "libs.tech/ngspice/models"
    return vdd, f".lib {models}/cornerMOSlv.lib mos_{process}\n.temp {temp}\n"


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = PDK / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "check.log").write_text(result.stdout + result.stderr)
    measures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0:
        sys.exit(f"crosscheck: ngspice failed in {folder}")
    return measures


def source(name, node, start, changes, vdd):
    points = [f"0 {start * vdd}"]
    level = start
    for time, new in changes:
        points += [f"{time - SLEW / 2:.6g} {level * vdd}", f"{time + SLEW / 2:.6g} {new * vdd}"]
        level = new
    return f"{name} {node} 0 PWL({' '.join(points)})"


def cell_lines(vdd, netlist, next_stage=False):
    lines = [f".include {netlist}", f".include {ROOT / 'spice/skb_inv_1.spice'}",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vnw VNW 0 {vdd}", "vpw VPW 0 0",
             "xdut D CLK Q VDD VSS VNW VPW skb_decpff_1"]
    if next_stage:
        return lines + ["xnext Q VSS next_q VDD VSS VNW VPW skb_decpff_1"]
    return lines + [f"xload{index} Q load{index} VDD VSS VDD VSS skb_inv_1" for index in range(4)]


def t_d(args):
    """Clock edges every 1 ns, D toggling before each at the found set-up, D-to-Q read by .meas."""
    vdd, head = header(args.corner)
    setups = {"rise": args.setup_rise * 1e-12, "fall": args.setup_fall * 1e-12}
    edges = [(index + 1) * 1e-9 for index in range(8)]
    kinds = ["rise" if index % 2 == 0 else "fall" for index in range(8)]
    clock = [(time, (index + 1) % 2) for index, time in enumerate(edges)]

    # D after edge i is i mod 2, so Q toggles on every edge from the second on
    data = [(time - setups[kind], index % 2) for index, (time, kind) in enumerate(zip(edges, kinds)) if index]
    lines = ["* t_D second opinion", head] + cell_lines(vdd, args.netlist) + [
        source("vclk", "CLK", 0, clock, vdd), source("vd", "D", 0, data, vdd), ".tran 1p 9n"]
    for index in range(2, 8):
        direction = "rise" if index % 2 else "fall"
        lines.append(f".meas tran cq{index} trig v(CLK) val={vdd / 2} {kinds[index]}={index // 2 + 1} "
                     f"targ v(Q) val={vdd / 2} {direction}=1 td={edges[index] - 50e-12:.4g}")
    lines.append(".end")
    measures = run(Path(args.out), "\n".join(lines))
    cq = {"rise": [], "fall": []}
    for index in range(2, 8):
        key = f"cq{index}"
        if key not in measures:
            sys.exit(f"crosscheck: {key} not measured: Q did not follow D")
        cq["rise" if index % 2 == 0 else "fall"].append(measures[key])
    worst = {edge: max(values) for edge, values in cq.items()}
    delay = max(setups["fall"] + worst["rise"], setups["rise"] + worst["fall"])
    print(f"cq_rise_ps = {worst['rise'] * 1e12:.1f}")
    print(f"cq_fall_ps = {worst['fall'] * 1e12:.1f}")
    print(f"t_d_ps = {delay * 1e12:.1f}")


def margin(args):
    """Q crossing half supply against the rising-edge window's close, read by .meas, D rising at the set-up."""
    vdd, head = header(args.corner)
    edge = 1.0e-9
    lines = ["* capture margin second opinion", head] + cell_lines(vdd, args.netlist) + [
        source("vclk", "CLK", 1, [(edge - 0.7e-9, 0), (edge, 1)], vdd),
        source("vd", "D", 0, [(edge - args.setup_rise * 1e-12, 1)], vdd), ".tran 1p 1.5n",
        f".meas tran tq trig v(CLK) val={vdd / 2} rise=1 targ v(Q) val={vdd / 2} rise=last",
        f".meas tran tclose trig v(CLK) val={vdd / 2} rise=1 targ v(xdut.nd) val={vdd / 2} fall=last", ".end"]
    measures = run(Path(args.out), "\n".join(lines))
    for key in ("tq", "tclose"):
        if key not in measures:
            sys.exit(f"crosscheck: {key} not measured")
    print(f"cq_ps = {measures['tq'] * 1e12:.1f}")
    print(f"close_ps = {measures['tclose'] * 1e12:.1f}")
    print(f"margin_ps = {(measures['tclose'] - measures['tq']) * 1e12:.1f}")


def hold(args):
    """Q after the falling edge with D back at its old value a few ps either side of the bench's hold."""
    vdd, head = header(args.corner)
    edge, early = 1.3e-9, 500e-12
    results = {}
    for name, offset in (("early", None), ("short", -args.step), ("long", args.step)):
        data = [(edge - early, 1)]
        if offset is not None:
            data.append((edge + args.hold * 1e-12 + offset * 1e-12, 0))
        lines = [f"* hold second opinion, {name}", head] + cell_lines(vdd, args.netlist, next_stage=True) + [
            source("vclk", "CLK", 0, [(edge - 1.0e-9, 1), (edge, 0)], vdd), source("vd", "D", 1, [(0.1e-9, 0)] + data, vdd),
            ".tran 1p 1.8n",
            f".meas tran cq trig v(CLK) val={vdd / 2} fall=1 targ v(Q) val={vdd / 2} rise=last",
            ".meas tran qend find v(Q) at=1.79n", ".end"]
        results[name] = run(Path(args.out) / name, "\n".join(lines))
    early_cq = results["early"].get("cq")
    if early_cq is None:
        sys.exit("crosscheck: early data did not capture")
    print(f"cq_early_ps = {early_cq * 1e12:.1f}")
    for name in ("short", "long"):
        cq, qend = results[name].get("cq"), results[name].get("qend", 0.0)
        captured = cq is not None and qend > 0.9 * vdd and cq <= 1.1 * early_cq
        print(f"{name}_captured = {int(captured)}")


def clock_cap(args):
    """Charge drawn from an ideal CLK source over a rising ramp, with D and Q steady."""
    vdd, head = header(args.corner)
    lines = ["* clock pin capacitance", head] + cell_lines(vdd, args.netlist) + [
        source("vclk", "CLK", 0, [(1.0e-9, 1)], vdd), source("vd", "D", 0, [], vdd), ".tran 1p 1.6n",
        ".meas tran charge integ i(vclk) from=0.9n to=1.5n", ".end"]
    measures = run(Path(args.out), "\n".join(lines))
    if "charge" not in measures:
        sys.exit("crosscheck: charge not measured")
    farads = -measures["charge"] / vdd
    print(f"clock_cap_ff = {farads * 1e15:.2f}")
    print(f"clock_cv2_fj = {farads * vdd * vdd * 1e15:.2f}")


def devices(netlist):
    """Transistor cards of skb_decpff_1: name, drain, gate, source, bulk, model and sizes."""
    cards = []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "sg13_lv" in line:
            cards.append(fields)
    return cards


def gate_delays(args):
    """inv1, inv2 and the NAND each alone, driven by a ramp and loaded by the gates on its output."""
    vdd, head = header(args.corner)
    cards = {fields[0]: fields for fields in devices(args.netlist)}
    rails = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
    stages = [("inv1", ["XMni1", "XMpi1"], "CLK", "ck1", "rise", "fall", {}),
              ("inv2", ["XMni2", "XMpi2"], "ck1", "ck2", "fall", "rise", {}),
              ("nand", ["XMpnd1", "XMpnd2", "XMnnd1a", "XMnnd2a", "XMnnd1b", "XMnnd2b"], "ck2", "nd", "rise", "fall", {"CLK": "VDD"})]
    total = 0.0
    for name, members, inp, out, in_edge, out_edge, ties in stages:
        lines = [f"* {name} alone", head, f"vdd VDD 0 {vdd}", "vss VSS 0 0"]
        for member in members:
            fields = list(cards[member])
            fields[1:5] = [ties.get(node, node) for node in fields[1:5]]
            fields[4] = rails[fields[5]]
            lines.append(" ".join(fields))
        for fields in cards.values():
            if fields[2] == out and fields[0] not in members:
                rail = rails[fields[5]]
                lines.append(" ".join([fields[0] + "_load", rail, out, rail, rail] + fields[5:]))
        start = 0 if in_edge == "rise" else 1
        lines += [source("vin", inp, start, [(0.2e-9, 1 - start)], vdd), ".tran 1p 0.6n",
                  f".meas tran delay trig v({inp}) val={vdd / 2} {in_edge}=1 targ v({out}) val={vdd / 2} {out_edge}=1",
                  ".end"]
        measures = run(Path(args.out) / name, "\n".join(lines))
        if "delay" not in measures:
            sys.exit(f"crosscheck: {name} delay not measured")
        print(f"{name}_ps = {measures['delay'] * 1e12:.1f}")
        total += measures["delay"]
    print(f"sum_ps = {total * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["t_d", "margin", "gates", "hold", "clock_cap"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlist", default=str(ROOT / "spice/skb_decpff_1.spice"))
    parser.add_argument("--setup-rise", type=float, default=0.0, help="ps")
    parser.add_argument("--setup-fall", type=float, default=0.0, help="ps")
    parser.add_argument("--hold", type=float, default=0.0, help="ps after the falling edge")
    parser.add_argument("--step", type=float, default=5.0, help="ps either side of --hold")
    parser.add_argument("--out", default=str(ROOT / "build/crosscheck"))
    args = parser.parse_args()
    {"t_d": t_d, "margin": margin, "gates": gate_delays, "hold": hold, "clock_cap": clock_cap}[args.kind](args)


if __name__ == "__main__":
    main()
