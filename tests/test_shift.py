import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("shift", ROOT / "benches" / "shift.py")
shift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shift)

VDD = 1.2
HALF = shift.HALF


def netlist(tmp_path, body, ports="CLK EN Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] SI VDD VNW VPW VSS"):
    path = tmp_path / "shiftreg8.spice"
    path.write_text(f"* test block\n.subckt shiftreg8 {ports}\n{body}\n.ends shiftreg8\n")
    return path


def clock_devices(skip=None, twice=None):
    lines = []
    for stage in range(shift.STAGES):
        if stage == skip:
            continue
        lines.append(f"X{stage}n xstage{stage}_ck1__a_1_2t0 CLK__label0xt{stage} VSS VPW sg13_lv_nmos w=0.3u l=0.13u")
        lines.append(f"X{stage}p xstage{stage}_ck1 CLK__label0xt{stage} VDD VNW sg13_lv_pmos w=0.45u l=0.13u")
        if stage == twice:
            lines.append(f"X{stage}m VSS CLK__label0xt99 xstage{stage}_ck1 VPW sg13_lv_nmos w=0.3u l=0.13u")
    lines.append("X99 xstage0_nd CLK__label0xt0 VSS VPW sg13_lv_nmos w=1u l=0.13u")
    return "\n".join(lines)


def wave(columns, stop, step=1e-12):
    """Columns from functions of time, sampled every step."""
    count = int(round(stop / step))
    times = [index * step for index in range(count + 1)]
    result = {"time": times}
    for name, function in columns.items():
        result[name] = [function(time) for time in times]
    return result


def ramp(centre, low, high, width=20e-12):
    def level(time):
        if time <= centre - width / 2:
            return low
        if time >= centre + width / 2:
            return high
        return low + (high - low) * (time - centre + width / 2) / width
    return level


# netlist

def test_ports_follow_continuation_lines(tmp_path):
    path = netlist(tmp_path, "", ports="CLK EN Q[0] Q[1]\n+ Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] SI VDD VNW VPW VSS")
    assert shift.ports(path)[:4] == ["CLK", "EN", "Q[0]", "Q[1]"]
    assert len(shift.ports(path)) == 15


def test_ports_need_the_block(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(shift.BenchError, match="no .subckt shiftreg8"):
        shift.ports(path)


def test_clock_inputs_one_per_stage(tmp_path):
    path = netlist(tmp_path, clock_devices())
    assert shift.clock_inputs(path) == [f"CLK__label0xt{stage}" for stage in range(shift.STAGES)]


def test_clock_inputs_missing_stage(tmp_path):
    path = netlist(tmp_path, clock_devices(skip=5))
    with pytest.raises(shift.BenchError, match="stage 5"):
        shift.clock_inputs(path)


def test_clock_inputs_two_nodes_in_one_stage(tmp_path):
    path = netlist(tmp_path, clock_devices(twice=3))
    with pytest.raises(shift.BenchError, match="stage 3 has its clock inverter on 2"):
        shift.clock_inputs(path)


def test_clock_gate_area_by_node(tmp_path):
    path = netlist(tmp_path, clock_devices())
    area = shift.clock_gate_area(path)
    assert area["CLK__label0xt1"] == pytest.approx((0.3 + 0.45) * 0.13)
    assert area["CLK__label0xt0"] == pytest.approx((0.3 + 0.45 + 1.0) * 0.13)


def test_clock_device_without_size_fails(tmp_path):
    path = netlist(tmp_path, clock_devices() + "\nX98 xstage1_nd CLK__label0xt1 VSS VPW sg13_lv_nmos w=1u")
    with pytest.raises(shift.BenchError, match="no w or l"):
        shift.clock_gate_area(path)


def test_capacitance_only_netlist_is_refused(tmp_path):
    body = clock_devices() + "\nC1 CLK__label0xt0 VSS 1f\nC2 CLK VSS 2f"
    path = netlist(tmp_path, body)
    ctx = shift.Context("tt", VDD, path, runner=None)
    with pytest.raises(shift.BenchError, match="refused: .*net CLK holds no resistor"):
        shift.bench(ctx)


def arguments(tmp_path, corner, all_bias=False):
    return SimpleNamespace(corner=corner, netlist=str(netlist(tmp_path, "")), out=str(tmp_path / "run"), jobs=1,
                           max_step=10.0, all_bias=all_bias)


@pytest.mark.parametrize("corner, names", [("tt", ["zero"]), ("ss", ["zero", "reverse"]),
                                           ("ff", ["zero", "forward"])])
def test_bias_points_of_each_corner(tmp_path, corner, names):
    ctx = shift.context(arguments(tmp_path, corner))
    assert [name for name, _, _ in ctx.bias] == names


def test_all_bias_points(tmp_path):
    ctx = shift.context(arguments(tmp_path, "tt", all_bias=True))
    assert [name for name, _, _ in ctx.bias] == ["zero", "reverse", "forward"]


def test_corner_without_bias_points_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shift, "CORNER_BIAS", {"tt": ("zero",)})
    with pytest.raises(shift.BenchError, match="no bias points for corner ff"):
        shift.context(arguments(tmp_path, "ff"))


def test_bias_points_must_start_at_zero(tmp_path):
    ctx = shift.Context("ss", VDD, netlist(tmp_path, clock_devices()), runner=None, bias=(shift.BIAS[1],))
    with pytest.raises(shift.BenchError, match="start with zero bias"):
        shift.bench(ctx)


def test_missing_netlist_fails(tmp_path, capsys):
    assert shift.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 1
    assert "does not exist" in capsys.readouterr().err


# pattern

def test_expected_follows_the_chain():
    data = shift.sequence()
    assert shift.expected(data, 0, 1) == data[0]
    assert shift.expected(data, 3, 4) == data[0]
    assert shift.expected(data, 3, 3) is None
    assert shift.expected(data, 7, len(data)) == data[len(data) - 8]


def test_pattern_covers_every_case_at_every_stage():
    assert all(len(cases) == 8 for cases in shift.coverage(shift.sequence()))


def test_short_pattern_is_caught(monkeypatch):
    monkeypatch.setattr(shift, "PATTERN", [0, 1, 0, 1, 0, 1])
    assert any(len(cases) < 8 for cases in shift.coverage(shift.sequence()))


def test_gated_edges_hold_a_zero():
    data = shift.sequence()
    assert all(data[index] == 0 for index in shift.GATED)


# waveforms

def q_columns(data, wrong=None, level=None):
    """Q of every stage as the chain gives it, settled right after each edge; one stage and edge may differ."""
    columns = {}
    for stage in range(shift.STAGES):
        def q(time, stage=stage):
            edge = min(int(time / HALF), len(data))
            if (stage, edge) == wrong:
                return level
            value = shift.expected(data, stage, edge) if edge >= 1 else None
            return VDD * (value or 0)
        columns[f"v(Q{stage})"] = q
    return columns


def test_errors_count_a_wrong_stage():
    data = shift.sequence()
    stop = (len(data) + 1) * HALF
    clean = wave(q_columns(data), stop, step=10e-12)
    assert shift.errors(clean, data, VDD, "zero") == 0
    edge = 4
    want = shift.expected(data, 2, edge)
    broken = wave(q_columns(data, wrong=(2, edge), level=VDD * (1 - want)), stop, step=10e-12)
    assert shift.errors(broken, data, VDD, "zero") == 1


def test_errors_limit_is_a_tenth_of_supply():
    data = shift.sequence()
    stop = (len(data) + 1) * HALF
    edge = next(edge for edge in range(1, len(data) + 1) if shift.expected(data, 0, edge) == 1)
    inside = wave(q_columns(data, wrong=(0, edge), level=0.905 * VDD), stop, step=10e-12)
    past = wave(q_columns(data, wrong=(0, edge), level=0.895 * VDD), stop, step=10e-12)
    assert shift.errors(inside, data, VDD, "zero") == 0
    assert shift.errors(past, data, VDD, "zero") == 1


def test_arrivals_and_their_spread_in_both_orders():
    edge = 3
    delays = [5e-12, 12e-12, 7e-12]
    probes = ["a", "b", "c"]
    columns = {f"v(xblock.{name})": ramp(edge * HALF + delay, VDD, 0.0)
               for name, delay in zip(probes, delays)}
    waves = wave(columns, (edge + 1) * HALF)
    times = shift.arrivals(waves, probes, VDD, edge)
    assert [time - edge * HALF for time in times] == pytest.approx(delays, abs=0.05e-12)
    reverse = shift.arrivals(waves, list(reversed(probes)), VDD, edge)
    assert max(times) - min(times) == pytest.approx(7e-12, abs=0.05e-12)
    assert max(reverse) - min(reverse) == pytest.approx(max(times) - min(times))


@pytest.mark.parametrize("first, second", [(3e-12, 8e-12), (8e-12, 3e-12)])
def test_largest_spread_over_edges_in_both_orders(first, second):
    def clock(late):
        def level(time):
            edge = 1 if time < 1.5 * HALF else 2
            delay = late * (first if edge == 1 else second)
            rising = ramp(edge * HALF + delay, 0.0, VDD)(time)
            return rising if edge == 1 else VDD - rising
        return level
    waves = wave({"v(xblock.a)": clock(0), "v(xblock.b)": clock(1)}, 2.6 * HALF)
    assert shift.largest_spread(waves, ["a", "b"], VDD, 2) == pytest.approx(8e-12, abs=0.05e-12)


def test_arrival_missing_fails():
    waves = wave({"v(xblock.a)": lambda time: VDD}, 4 * HALF)
    with pytest.raises(shift.BenchError, match="does not cross half supply near edge 2"):
        shift.arrivals(waves, ["a"], VDD, 2)


def test_charge_of_a_current_pulse():
    # 1 mA for 100 ps is 100 fC, the charge of 83.3 fF to 1.2 V
    waves = wave({"i(vpin)": lambda time: 1e-3 if 1.0e-9 <= time < 1.1e-9 else 0.0}, 2e-9)
    assert shift.charge(waves, 0.5e-9, 1.5e-9) == pytest.approx(100e-15, rel=0.02)
    assert shift.charge(waves, 1.2e-9, 1.5e-9) == pytest.approx(0.0, abs=1e-18)


def test_value_past_the_wave_fails():
    waves = wave({"v(Q0)": lambda time: 0.0}, 1e-9)
    with pytest.raises(shift.BenchError, match="ends at"):
        shift.value_at(waves, "v(Q0)", 2e-9)
