import pytest

from skbias import rcnet
from skbias.rcnet import NetError, first_moments, number, read_net, skew

LADDER = """\
* ladder
.subckt ladder CLK OUT
+ VSS
R1 CLK CLK__n1 100
R2 CLK__n1 CLK__n2 300
C1 CLK__n1 VSS 2f
C2 CLK__n2 VSS 5f
.ends ladder
"""

BRANCHES = {
    "short": ["Ra CLK__hub CLK__a 200", "Ca CLK__a 0 3f"],
    "long": ["Rb CLK__hub CLK__b 600", "Cb CLK__b 0 4f"],
}


def netlist(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def flat(*lines):
    return "\n".join([".subckt case CLK", *lines, ".ends case", ""])


def test_ladder_gives_upstream_and_own_terms(tmp_path):
    network = read_net(netlist(tmp_path, LADDER), "CLK")
    moments = first_moments(network, "CLK", ["CLK__n1", "CLK__n2"])

    # R1 (C1 + C2) = 100 * 7f, then R2 C2 = 300 * 5f
    assert moments["CLK__n1"] == pytest.approx(700e-15)
    assert moments["CLK__n2"] == pytest.approx(700e-15 + 1500e-15)


def test_ladder_reads_resistors_and_caps(tmp_path):
    network = read_net(netlist(tmp_path, LADDER), "CLK")
    assert network.resistors == [("CLK", "CLK__n1", 100.0), ("CLK__n1", "CLK__n2", 300.0)]
    assert network.caps == pytest.approx({"CLK__n1": 2e-15, "CLK__n2": 5e-15})


def test_three_stage_ladder(tmp_path):
    path = netlist(tmp_path, flat("R3 CLK__n2 CLK__n3 400", "R2 CLK__n1 CLK__n2 200", "R1 CLK CLK__n1 100",
                                  "C1 CLK__n1 0 1f", "C2 CLK__n2 0 2f", "C3 CLK__n3 0 3f"))
    moments = first_moments(read_net(path, "CLK"), "CLK", ["CLK__n1", "CLK__n2", "CLK__n3"])

    # 100 * 6f, 200 * 5f, 400 * 3f
    assert moments["CLK__n1"] == pytest.approx(600e-15)
    assert moments["CLK__n2"] == pytest.approx(1600e-15)
    assert moments["CLK__n3"] == pytest.approx(2800e-15)


def test_solve_pivots_past_a_zero():
    matrix = [[0.0, 2.0, 1.0], [1.0, 1.0, 1.0], [2.0, 1.0, 0.0]]
    assert rcnet.solve(matrix, [7.0, 6.0, 4.0]) == pytest.approx([1.0, 2.0, 3.0])


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_skew_of_unequal_branches(tmp_path, order):
    lines = ["R0 CLK CLK__hub 50", "Chub CLK__hub 0 1f"] + BRANCHES[order[0]] + BRANCHES[order[1]]
    network = read_net(netlist(tmp_path, flat(*lines)), "CLK")
    moments = first_moments(network, "CLK", ["CLK__a", "CLK__b"])

    # hub: 50 * 8f; a: + 200 * 3f; b: + 600 * 4f
    assert moments["CLK__a"] == pytest.approx(1000e-15)
    assert moments["CLK__b"] == pytest.approx(2800e-15)
    assert max(moments, key=moments.get) == "CLK__b"
    assert skew(moments) == pytest.approx(1800e-15)


def test_parallel_resistors_act_as_half(tmp_path):
    path = netlist(tmp_path, flat("R1 CLK CLK__n 1000", "R2 CLK__n CLK 1000", "C1 CLK__n 0 4f"))
    moments = first_moments(read_net(path, "CLK"), "CLK", ["CLK__n"])
    assert moments["CLK__n"] == pytest.approx(500 * 4e-15)


def test_loop_with_a_bridge(tmp_path):
    # source to a 100, source to b 300, a to b 200, 6f on b; b sees 300 in parallel with 300
    path = netlist(tmp_path, flat("R1 CLK CLK__a 100", "R2 CLK CLK__b 300", "R3 CLK__a CLK__b 200",
                                  "C1 CLK__b 0 6f"))
    moments = first_moments(read_net(path, "CLK"), "CLK", ["CLK__a", "CLK__b"])

    # the current into b splits evenly, so a sits at half of it times R1
    assert moments["CLK__b"] == pytest.approx(150 * 6e-15)
    assert moments["CLK__a"] == pytest.approx(50 * 6e-15)


def test_extra_gate_capacitance_on_a_sink(tmp_path):
    network = read_net(netlist(tmp_path, LADDER), "CLK")
    moments = first_moments(network, "CLK", ["CLK__n1", "CLK__n2"], extra={"CLK__n2": 3e-15})

    # C2 becomes 8f: 100 * 10f, then 300 * 8f
    assert moments["CLK__n1"] == pytest.approx(1000e-15)
    assert moments["CLK__n2"] == pytest.approx(1000e-15 + 2400e-15)


def test_coupling_counts_as_ground_and_inner_caps_do_not(tmp_path):
    path = netlist(tmp_path, flat("R1 CLK CLK__n1 100", "R2 CLK__n1 CLK__n2 300",
                                  "C1 CLK__n1 DATA__x3 2f", "C2 VSS CLK__n2 5f", "C3 CLK__n1 CLK__n2 40f",
                                  "C4 DATA DATA__x3 9f", "C5 CLKB__x1 0 7f"))
    network = read_net(path, "CLK")
    assert network.caps == pytest.approx({"CLK__n1": 2e-15, "CLK__n2": 5e-15})

    moments = first_moments(network, "CLK", ["CLK__n2"])
    assert moments["CLK__n2"] == pytest.approx(2200e-15)


@pytest.mark.parametrize("text, expected", [
    ("1k", 1e3), ("2f", 2e-15), ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3), ("3M", 3e-3), ("4.48e-18", 4.48e-18),
    ("15.5307", 15.5307), ("1e15", 1e15), (".5p", 0.5e-12), ("2u", 2e-6), ("7n", 7e-9), ("1G", 1e9),
    ("2t", 2e12), ("-3", -3.0),
])
def test_spice_numbers(text, expected):
    assert number(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "1e", "1x", "2pF", "10kOhm", "k", ""])
def test_bad_spice_numbers(text):
    with pytest.raises(ValueError):
        number(text)


def test_suffixes_in_a_netlist(tmp_path):
    path = netlist(tmp_path, flat("R1 CLK CLK__n1 1k", "R2 CLK__n1 CLK__n2 1Meg", "C1 CLK__n1 0 2f",
                                  "C2 CLK__n2 0 0.5F"))
    moments = first_moments(read_net(path, "CLK"), "CLK", ["CLK__n1", "CLK__n2"])

    # 1k * 2.5f, then 1meg * 0.5f
    assert moments["CLK__n1"] == pytest.approx(2.5e-12)
    assert moments["CLK__n2"] == pytest.approx(2.5e-12 + 0.5e-9)


def test_cut_off_pieces_that_are_not_sinks_are_dropped(tmp_path):
    path = netlist(tmp_path, flat("R1 CLK CLK__n1 100", "C1 CLK__n1 0 2f",
                                  "R2 CLK__island CLK__far 50", "C2 CLK__far 0 90f", "C3 CLK__lone 0 30f"))
    moments = first_moments(read_net(path, "CLK"), "CLK", ["CLK__n1"])
    assert moments["CLK__n1"] == pytest.approx(200e-15)


def test_source_as_sink_is_zero(tmp_path):
    moments = first_moments(read_net(netlist(tmp_path, LADDER), "CLK"), "CLK", ["CLK", "CLK__n1"])
    assert moments["CLK"] == 0.0


@pytest.mark.parametrize("lines, message", [
    (["R1 CLK CLK__n1"], "expected NAME NODE NODE VALUE"),
    (["R1 CLK CLK__n1 100 extra"], "expected NAME NODE NODE VALUE"),
    (["R1 CLK CLK__n1 100", "C1 CLK__n1 0"], "expected NAME NODE NODE VALUE"),
    (["R1 CLK CLK__n1 1.2.3k"], "R1 has an unreadable value 1.2.3k"),
    (["R1 CLK CLK__n1 100", "C1 CLK__n1 0 lots"], "C1 has an unreadable value lots"),
    (["R1 CLK CLK__n1 0"], "R1 has a resistance of 0"),
    (["R1 CLK CLK__n1 -5"], "R1 has a resistance of -5"),
    (["C1 CLK CLK__n1 2f", "C2 CLK__n1 0 3f", "R1 DATA DATA__x1 10"], "net CLK holds no resistor"),
    (["R1 CLK CLK__n1 100", "R2 CLK__n1 DATA 10"], "R2 joins CLK__n1 to DATA, leaving net CLK"),
])
def test_bad_netlists_fail(tmp_path, lines, message):
    with pytest.raises(NetError, match=message):
        read_net(netlist(tmp_path, flat(*lines)), "CLK")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetError, match="cannot read"):
        read_net(tmp_path / "absent.spice", "CLK")


def test_net_named_like_a_prefix_is_not_the_net(tmp_path):
    # CLKB and CLK_x are other nets: only CLK itself and CLK__ pieces belong to CLK
    path = netlist(tmp_path, flat("R1 CLKB CLKB__n1 100", "R2 CLK_x CLK_x__n1 100"))
    with pytest.raises(NetError, match="net CLK holds no resistor"):
        read_net(path, "CLK")


@pytest.mark.parametrize("source, sinks, extra, message", [
    ("CLK", ["CLK__n9"], None, "sink CLK__n9 is not a node of net CLK"),
    ("CLK__n9", ["CLK__n1"], None, "source CLK__n9 is not a node of net CLK"),
    ("CLK", ["CLK__n1"], {"DATA": 1e-15}, "extra capacitance node DATA is not a node of net CLK"),
    ("CLK", ["CLK__n1", "CLK__far"], None, "sink CLK__far has no resistor path to source CLK"),
    ("CLK", ["CLK__lone"], None, "sink CLK__lone has no resistor path to source CLK"),
])
def test_bad_sinks_fail(tmp_path, source, sinks, extra, message):
    path = netlist(tmp_path, flat("R1 CLK CLK__n1 100", "C1 CLK__n1 0 2f",
                                  "R2 CLK__island CLK__far 50", "C2 CLK__far 0 9f", "C3 CLK__lone 0 3f"))
    with pytest.raises(NetError, match=message):
        first_moments(read_net(path, "CLK"), source, sinks, extra)


def test_empty_skew_fails():
    with pytest.raises(NetError, match="no sink"):
        skew({})


def test_main_prints_moments_and_skew(tmp_path, capsys):
    path = netlist(tmp_path, LADDER)
    assert rcnet.main([str(path), "CLK", "CLK", "CLK__n1", "CLK__n2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"CLK__n1": "0.700 ps", "CLK__n2": "2.200 ps", "skew": "1.500 ps"}


def test_main_exits_2_on_a_missing_net(tmp_path, capsys):
    path = netlist(tmp_path, LADDER)
    assert rcnet.main([str(path), "PHI", "PHI", "PHI__n1"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "net PHI holds no resistor" in captured.err
