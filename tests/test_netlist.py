import pytest

from skbias.netlist import NetlistError, check_sizes, flatten

EXPORTED = """\
.SUBCKT skb_inv_1
+ A Y VDD VSS VNW VPW
xMN0
+ Y A VSS VPW
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1'
.ENDS
"""


def test_flatten_joins_cards_and_drops_quotes():
    cards = flatten(EXPORTED)
    assert cards == [".SUBCKT skb_inv_1 A Y VDD VSS VNW VPW", "xMN0 Y A VSS VPW sg13_lv_nmos w=740n l=130n ng=1 m=1",
                     ".ENDS"]
    check_sizes("skb_inv_1", cards)


@pytest.mark.parametrize("sizes", ["w=0.74u l=0.13u", "w=7.4e-07 l=1.3e-07", "w=740N l=130n"])
def test_sizes_with_a_unit_pass(sizes):
    check_sizes("case", [f"XMN0 Y A VSS VPW sg13_lv_nmos {sizes} ng=1 m=1"])


@pytest.mark.parametrize("sizes", ["w=0.74 l=0.13", "w=740n l=0.13", "w=1.12um l=130n", "w=x l=130n"])
def test_sizes_without_a_unit_fail(sizes):
    with pytest.raises(NetlistError, match="no unit suffix"):
        check_sizes("case", [f"XMN0 Y A VSS VPW sg13_lv_nmos {sizes} ng=1 m=1"])
