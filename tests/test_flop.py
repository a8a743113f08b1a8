import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flop", ROOT / "benches" / "flop.py")
flop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flop)

VDD = 1.2
EDGE = flop.FLOPS["skb_decpff_1"].edge_time


def wave(points, vector="v(Q)", extra=None):
    """A waveform from (time, value) corners, sampled every picosecond."""
    times, values = [], []
    stop = points[-1][0]
    steps = int(round(stop / 1e-12))
    for step in range(steps + 1):
        time = min(step * 1e-12, stop)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        times.append(time)
    assert len(values) == len(times)
    columns = {"time": times, vector: values}
    for name, corners in (extra or {}).items():
        columns[name] = wave(corners, name)[name]
    return columns


def context(cell="skb_decpff_1"):
    return SimpleNamespace(vdd=VDD, flop=flop.FLOPS[cell], corner="tt")


STOP = EDGE + flop.AFTER


# waveforms

def test_crossing_is_interpolated():
    found = flop.crossings(wave([(0, 0), (100e-12, 1.2), (200e-12, 0)]), "v(Q)", 0.6)
    assert [rising for _, rising in found] == [True, False]
    assert found[0][0] == pytest.approx(50e-12, abs=1e-15)
    assert found[1][0] == pytest.approx(150e-12, abs=1e-15)


def test_energy_of_a_constant_current():
    # 1 mA drawn from a 1.2 V supply for 100 ps: 0.12 pJ; ngspice gives the current into the + node
    current = wave([(0, -1e-3), (200e-12, -1e-3)], "i(vdd)")
    assert flop.energy(current, "i(vdd)", 1.2, 50e-12, 150e-12) == pytest.approx(0.12e-12, rel=1e-6)


# one capture

def test_capture_gives_last_crossing_toward_new_value():
    rising = wave([(0, 0), (EDGE + 40e-12, 0), (EDGE + 80e-12, VDD), (STOP, VDD)])
    assert flop.judge_capture(context(), rising, old=0) == pytest.approx(60e-12, abs=1e-13)


def test_capture_after_a_glitch_counts_the_last_crossing():
    glitch = wave([(0, 0), (EDGE + 40e-12, VDD), (EDGE + 80e-12, 0), (EDGE + 120e-12, VDD), (STOP, VDD)])
    assert flop.judge_capture(context(), glitch, old=0) == pytest.approx(100e-12, abs=1e-13)


def test_capture_that_ends_wrong_is_none():
    lost = wave([(0, 0), (EDGE + 40e-12, VDD * 0.7), (EDGE + 120e-12, 0), (STOP, 0)])
    assert flop.judge_capture(context(), lost, old=0) is None


def test_capture_just_short_of_the_rail_is_none():
    # Q must end within 10 % of its rail
    short = wave([(0, VDD), (EDGE + 40e-12, VDD), (EDGE + 80e-12, 0.13), (STOP, 0.13)])
    assert flop.judge_capture(context(), short, old=1) is None
    inside = wave([(0, VDD), (EDGE + 40e-12, VDD), (EDGE + 80e-12, 0.11), (STOP, 0.11)])
    assert flop.judge_capture(context(), inside, old=1) is not None


# curves and searches

def test_least_data_to_q_skips_lost_bits():
    curve = {-50e-12: None, -40e-12: 150e-12, 0.0: 100e-12, 50e-12: 70e-12}
    assert flop.best_data_to_q(curve) == (pytest.approx(100e-12), 0.0)


def test_least_data_to_q_of_nothing_fails():
    with pytest.raises(flop.BenchError):
        flop.best_data_to_q({0.0: None})


@pytest.mark.parametrize("order", ["rise_slower", "fall_slower"])
def test_edge_curve_takes_the_slower_data_value(order):
    slow, fast = 120e-12, 80e-12
    up, down = (slow, fast) if order == "rise_slower" else (fast, slow)
    curves = {("rise", 0): {0.0: up, 10e-12: None}, ("rise", 1): {0.0: down, 10e-12: 50e-12}}
    assert flop.edge_curve(curves, "rise") == {0.0: slow}


def curves_from(rise, fall):
    return {("rise", 0): rise, ("rise", 1): rise, ("fall", 0): fall, ("fall", 1): fall}


def test_t_d_pairs_each_set_up_with_the_other_edge():
    # t_D = max(t_DC,f + t_CQ,r, t_DC,r + t_CQ,f), least over the sampled pairs
    rise = {0.0: 100e-12, -20e-12: 130e-12}
    fall = {0.0: 150e-12, -20e-12: 160e-12}
    delay, setups = flop.optimum(curves_from(rise, fall), ("rise", "fall"))
    pairs = {(r, f): max(f + rise[r], r + fall[f]) for r in rise for f in fall}
    assert delay == pytest.approx(min(pairs.values()))
    assert (setups["rise"], setups["fall"]) == min(pairs, key=pairs.get)


def test_t_d_with_the_edges_swapped():
    rise = {0.0: 150e-12, -20e-12: 160e-12}
    fall = {0.0: 100e-12, -20e-12: 130e-12}
    swapped, setups = flop.optimum(curves_from(rise, fall), ("rise", "fall"))
    straight, straight_setups = flop.optimum(curves_from(fall, rise), ("rise", "fall"))
    assert swapped == pytest.approx(straight)
    assert setups == {"rise": straight_setups["fall"], "fall": straight_setups["rise"]}


def test_single_edge_t_d_is_least_data_to_q():
    rise = {20e-12: 120e-12, 0.0: 125e-12, -20e-12: None}
    delay, setups = flop.optimum({("rise", 0): rise, ("rise", 1): rise}, ("rise",))
    assert delay == pytest.approx(125e-12) and setups == {"rise": 0.0}


def test_push_out_bound_just_inside_and_just_past():
    early = 100e-12
    curve = {300e-12: early, 20e-12: 109.9e-12, 10e-12: 110.1e-12}
    assert flop.pushout_setup(curve, early) == 20e-12


def test_push_out_bound_never_met_fails():
    with pytest.raises(flop.BenchError):
        flop.pushout_setup({0.0: 150e-12, 300e-12: None}, 100e-12)


def fake_clock_to_q(limit):
    """Captures with an early-data clock-to-Q of 80 ps when D returns at least `limit` after the edge."""
    def clock_to_q(ctx, cases, light=False):
        return [80e-12 if hold is None or hold >= limit else None for _, _, _, hold, _ in cases]
    return clock_to_q


def test_hold_bisection_lands_within_its_resolution(monkeypatch):
    monkeypatch.setattr(flop, "clock_to_q", fake_clock_to_q(57e-12))
    hold, = flop.hold_times(context(), [("rise", 0, 80e-12, flop.BIAS[0])])
    resolution = (flop.HOLD_RANGE[1] - flop.HOLD_RANGE[0]) / 2 ** flop.HOLD_STEPS
    assert 57e-12 <= hold <= 57e-12 + resolution


def test_side_by_side_searches_keep_their_own_limits(monkeypatch):
    limits = {0: 57e-12, 1: -40e-12}
    def clock_to_q(ctx, cases, light=False):
        return [80e-12 if hold >= limits[old] else None for _, old, _, hold, _ in cases]
    monkeypatch.setattr(flop, "clock_to_q", clock_to_q)
    searches = [("rise", 0, 80e-12, flop.BIAS[0]), ("rise", 1, 80e-12, flop.BIAS[0])]
    resolution = (flop.HOLD_RANGE[1] - flop.HOLD_RANGE[0]) / 2 ** flop.HOLD_STEPS
    for hold, old in zip(flop.hold_times(context(), searches), (0, 1)):
        assert limits[old] <= hold <= limits[old] + resolution


def test_hold_not_bracketed_fails(monkeypatch):
    monkeypatch.setattr(flop, "clock_to_q", fake_clock_to_q(500e-12))
    with pytest.raises(flop.BenchError):
        flop.hold_times(context(), [("rise", 0, 80e-12, flop.BIAS[0])])


@pytest.mark.parametrize("order", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_race_takes_fastest_clock_to_q_and_longest_hold(monkeypatch, capsys, order):
    monkeypatch.setattr(flop, "RACE_BIAS", flop.BIAS[:1])
    early = {0: order[0], 1: order[1]}
    holds = {("rise", 0): 20e-12, ("rise", 1): 35e-12, ("fall", 0): 30e-12, ("fall", 1): 10e-12}
    monkeypatch.setattr(flop, "clock_to_q", lambda ctx, cases, light=False: [early[old] for _, old, _, _, _ in cases])
    monkeypatch.setattr(flop, "hold_times", lambda ctx, searches: [holds[(edge, old)] for edge, old, _, _ in searches])
    flop.bench_race(context())
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["margin_ps"]) == pytest.approx(60 - 35)


# window

def window_wave(cq, close, edge="rise", old=0):
    node = "v(xdut.nd)" if edge == "rise" else "v(xdut.ck4)"
    new = (1 - old) * VDD
    q = [(0, old * VDD), (EDGE + cq - 10e-12, old * VDD), (EDGE + cq + 10e-12, new), (STOP, new)]
    return wave(q, extra={node: [(0, VDD), (EDGE + close - 10e-12, VDD), (EDGE + close + 10e-12, 0), (STOP, 0)]})


@pytest.mark.parametrize("first_worse", [True, False])
def test_window_reports_least_margin(monkeypatch, capsys, first_worse):
    margins = [(100e-12, 130e-12), (90e-12, 140e-12)]
    if not first_worse:
        margins.reverse()
    cases = iter(margins * (2 * len(flop.BIAS)))
    def run_all(ctx, jobs):
        return [window_wave(*next(cases), edge=job[0]) for job in jobs]
    monkeypatch.setattr(flop, "run_all", run_all)
    monkeypatch.setattr(flop, "capture_job", lambda ctx, edge, old, setup, hold, bias: (f"{edge}", [], 0))
    monkeypatch.setattr(flop, "judge_capture", lambda ctx, w, old: flop.crossings(w, "v(Q)", VDD / 2)[-1][0] - EDGE)
    ctx = SimpleNamespace(vdd=VDD, flop=flop.Flop("x", "", ("rise",), True, {"rise": "nd"}), corner="ss")
    flop.bench_window(ctx)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["capture_margin_ps"]) == pytest.approx(30.0, abs=0.5)


def test_window_with_a_lost_bit_fails(monkeypatch):
    monkeypatch.setattr(flop, "run_all", lambda ctx, jobs: [None for _ in jobs])
    monkeypatch.setattr(flop, "capture_job", lambda *args: ("", [], 0))
    monkeypatch.setattr(flop, "judge_capture", lambda ctx, w, old: None)
    with pytest.raises(flop.BenchError, match="bit lost"):
        flop.bench_window(SimpleNamespace(vdd=VDD, flop=flop.FLOPS["skb_decpff_1"], corner="ss"))


# sequences and inputs

def test_function_pattern_covers_every_transition_on_both_edges():
    pattern = flop.function_pattern()
    seen = {(index % 2, pattern[index - 1], pattern[index]) for index in range(1, len(pattern))}
    assert len(seen) == 8


@pytest.mark.parametrize("change, message", [
    ({"cell": "nokit_dff_1"}, "unknown cell"),
    ({"corner": "nocorner"}, "unknown corner"),
    ({"netlist": "/nonexistent/skb_decpff_1.spice"}, "does not exist"),
])
def test_bad_inputs_fail(monkeypatch, tmp_path, change, message):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    args = dict(cell="skb_decpff_1", corner="tt", netlist=None, out=str(tmp_path), jobs=1, bench="paths", max_step=10)
    args.update(change)
    with pytest.raises((flop.BenchError, flop.ngspice.SimulationError), match=message):
        flop.context(SimpleNamespace(**args))


def test_main_exits_non_zero_on_a_bad_cell(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert flop.main(["paths", "--cell", "nokit_dff_1"]) == 1
    assert "unknown cell" in capsys.readouterr().err


def test_refine_halves_the_step_around_each_centre(monkeypatch):
    added = []
    def add_points(ctx, curves, wanted):
        added.append(wanted)
        for edge, old, setup in wanted:
            curves[(edge, old)][setup] = None
    monkeypatch.setattr(flop, "add_points", add_points)
    curves = {("rise", 0): {}}
    flop.refine(context(), curves, lambda curves: [("rise", 0, 100e-12)])
    steps = [max(setup for _, _, setup in wanted) - 100e-12 for wanted in added]
    assert steps == pytest.approx([flop.STEP / 2 ** (index + 1) for index in range(flop.REFINE)])
    assert all(len(wanted) == 2 for wanted in added)


def test_search_centres_take_each_curve_and_the_t_d_optimum():
    rise = {0.0: 100e-12, 50e-12: 20e-12}
    fall = {0.0: 150e-12, 50e-12: 140e-12}
    curves = {("rise", 0): dict(rise), ("rise", 1): {0.0: 90e-12, 50e-12: 80e-12},
              ("fall", 0): dict(fall), ("fall", 1): dict(fall)}
    centres = flop.search_centres(context(), curves)
    _, setups = flop.optimum(curves, ("rise", "fall"))
    assert {("rise", 0, 50e-12), ("rise", 1, 0.0), ("fall", 0, 0.0), ("fall", 1, 0.0)} <= set(centres)
    assert {(edge, old, setups[edge]) for edge in setups for old in (0, 1)} <= set(centres)


def model_clock_to_q(cliff, base, curvature):
    """Clock-to-Q of base + curvature / (set-up - cliff), lost at or before the cliff."""
    def clock_to_q(ctx, cases, light=False):
        return [base + curvature / (setup - cliff) if setup > cliff else None for _, _, setup, _, _ in cases]
    return clock_to_q


def test_paths_find_the_least_data_to_q_of_a_known_curve(monkeypatch, capsys):
    # D-to-Q = s + base + k / (s - cliff) is least at s = cliff + sqrt(k), where it is cliff + base + 2 sqrt(k)
    monkeypatch.setattr(flop, "clock_to_q", model_clock_to_q(50e-12, 100e-12, (30e-12) ** 2))
    flop.bench_paths(context())
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["d_rise_ps"] == pytest.approx(210.0, abs=0.1)
    assert figures["d_fall_ps"] == pytest.approx(210.0, abs=0.1)
    assert figures["mismatch_pct"] == pytest.approx(0.0, abs=0.05)
    # both edges alike: t_D pairs the least D-to-Q of one edge with the other edge's clock-to-Q at its optimum
    assert figures["t_d_ps"] == pytest.approx(210.0, abs=0.1)
    assert figures["setup_opt_rise_ps"] == pytest.approx(80.0, abs=flop.STEP / 2 ** flop.REFINE * 1e12)


def test_capture_stops_once_the_window_has_closed_and_q_has_settled():
    ctx = context()
    rise = flop.settled(ctx, "rise", 0)
    assert rise == [("time", ">", EDGE + flop.SLEW), ("v(xdut.nd)", "<", VDD / 2),
                    ("v(Q)", ">", pytest.approx((1 - flop.SETTLED) * VDD))]
    fall = flop.settled(ctx, "fall", 1, hold=40e-12)
    assert fall == [("time", ">", pytest.approx(EDGE + 40e-12 + flop.SLEW)), ("v(xdut.ck4)", "<", VDD / 2),
                    ("v(Q)", "<", pytest.approx(flop.SETTLED * VDD))]


def test_grid_samples_both_data_values_at_every_set_up(monkeypatch):
    seen = []
    def clock_to_q(ctx, cases, light=False):
        seen.extend(cases)
        return [100e-12] * len(cases)
    monkeypatch.setattr(flop, "clock_to_q", clock_to_q)
    ctx = SimpleNamespace(vdd=VDD, flop=flop.FLOPS["skb_decpff_1"], corner="tt")
    curves = flop.data_to_q_curves(ctx)
    count = len(set(ctx.flop.setups) | {ctx.flop.early})
    assert sorted(curves) == [("fall", 0), ("fall", 1), ("rise", 0), ("rise", 1)]
    assert all(len(curve) == count for curve in curves.values())
    assert len(seen) == 4 * count


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_paths_report_the_worse_clock_edge(capsys, worse):
    # D-to-Q 200 and 210 ps at one edge, 200 and 240 ps at the other
    wide = {("up", 0): {0.0: 200e-12}, ("up", 1): {0.0: 240e-12}}
    narrow = {("up", 0): {0.0: 200e-12}, ("up", 1): {0.0: 210e-12}}
    other = "fall" if worse == "rise" else "rise"
    curves = {(worse, old): wide[("up", old)] for old in (0, 1)}
    curves.update({(other, old): narrow[("up", old)] for old in (0, 1)})
    flop.emit_paths(context(), curves)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["mismatch_pct"] == pytest.approx(40 / 240 * 100, abs=0.01)
    assert figures["d_fall_ps"] == pytest.approx(240.0)
    assert figures[f"d_fall_clk_{other}_ps"] == pytest.approx(210.0)
