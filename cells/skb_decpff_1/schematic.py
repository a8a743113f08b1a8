# skb_decpff_1: dual-edge conditional pre-charge flip-flop, Q = D on both clock edges
import hdl21 as h
from hdl21.prefix import n, µ


def nmos(width, length=130 * n):
    return h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=width, l=length)


def pmos(width, length=130 * n):
    return h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=width, l=length)


@h.module
class skb_decpff_1:
    D, CLK = h.Input(), h.Input()
    Q = h.Output()
    VDD, VSS, VNW, VPW = h.Inout(), h.Inout(), h.Inout(), h.Inout()

    ck1, ck2, ck3, ck4, nd, nd_a, nd_b = h.Signals(7)
    d_n, d_in, d_pn, d_pp = h.Signals(4)
    S_N, s_mid, s_low, pre_a, pre_b, pre_mid = h.Signals(6)
    q_mid, q_low, q_n = h.Signals(3)

    # window generator: CLK and nd after the rising edge, nd and ck4 after the falling edge
    Mni1 = nmos(300 * n)(d=ck1, g=CLK, s=VSS, b=VPW)
    Mpi1 = pmos(450 * n)(d=ck1, g=CLK, s=VDD, b=VNW)
    Mni2 = nmos(300 * n)(d=ck2, g=ck1, s=VSS, b=VPW)
    Mpi2 = pmos(450 * n)(d=ck2, g=ck1, s=VDD, b=VNW)
    Mni3 = nmos(600 * n)(d=ck3, g=ck2, s=VSS, b=VPW)
    Mpi3 = pmos(1.05 * µ)(d=ck3, g=ck2, s=VDD, b=VNW)
    Mni4 = nmos(600 * n)(d=ck4, g=ck3, s=VSS, b=VPW)
    Mpi4 = pmos(1.05 * µ)(d=ck4, g=ck3, s=VDD, b=VNW)
    Mpnd1 = pmos(2.1 * µ)(d=nd, g=CLK, s=VDD, b=VNW)
    Mpnd2 = pmos(2.1 * µ)(d=nd, g=ck2, s=VDD, b=VNW)

    # the NAND pull-down is drawn as two folded chains, each with its own middle node
    Mnnd1a = nmos(750 * n)(d=nd, g=CLK, s=nd_a, b=VPW)
    Mnnd2a = nmos(750 * n)(d=nd_a, g=ck2, s=VSS, b=VPW)
    Mnnd1b = nmos(750 * n)(d=nd, g=CLK, s=nd_b, b=VPW)
    Mnnd2b = nmos(750 * n)(d=nd_b, g=ck2, s=VSS, b=VPW)

    # D delay: moves hold ahead of the fastest clock-to-Q, so that one stage can drive the next;
    # its slow first stage is a two-high stack of short devices
    Mnd1a = nmos(300 * n)(d=d_n, g=D, s=d_pn, b=VPW)
    Mnd1b = nmos(300 * n)(d=d_pn, g=D, s=VSS, b=VPW)
    Mpd1a = pmos(450 * n)(d=d_n, g=D, s=d_pp, b=VNW)
    Mpd1b = pmos(450 * n)(d=d_pp, g=D, s=VDD, b=VNW)
    Mnd2 = nmos(1 * µ)(d=d_in, g=d_n, s=VSS, b=VPW)
    Mpd2 = pmos(1.2 * µ)(d=d_in, g=d_n, s=VDD, b=VNW)

    # S_N: D nand Q outside the windows, pre-charged only while Q is low. Mp2 is split in two so
    # that each pre-charge branch is one diffusion strip with no middle contact.
    Mp7 = pmos(2.78 * µ)(d=S_N, g=d_in, s=VDD, b=VNW)
    Mp2a = pmos(450 * n)(d=pre_a, g=Q, s=VDD, b=VNW)
    Mp1 = pmos(450 * n)(d=S_N, g=nd, s=pre_a, b=VNW)
    Mp2b = pmos(450 * n)(d=pre_b, g=Q, s=VDD, b=VNW)
    Mp3 = pmos(450 * n)(d=pre_mid, g=CLK, s=pre_b, b=VNW)
    Mp4 = pmos(450 * n)(d=S_N, g=ck4, s=pre_mid, b=VNW)
    Mn1 = nmos(2 * µ)(d=S_N, g=d_in, s=s_mid, b=VPW)
    Mn2 = nmos(2 * µ)(d=s_mid, g=nd, s=s_low, b=VPW)
    Mn3 = nmos(2 * µ)(d=s_low, g=CLK, s=VSS, b=VPW)
    Mn4 = nmos(2 * µ)(d=s_low, g=ck4, s=VSS, b=VPW)
    Mn9 = nmos(1 * µ)(d=s_mid, g=Q, s=VSS, b=VPW)

    # Q: set through Mp6, reset through the window stack; the clocked devices sit next to Q so that
    # outside the windows Q shares no charge with the discharged stack nodes
    Mp6 = pmos(2.78 * µ)(d=Q, g=S_N, s=VDD, b=VNW)
    Mn5 = nmos(2.4 * µ)(d=Q, g=nd, s=q_mid, b=VPW)
    Mn6 = nmos(2.4 * µ)(d=q_mid, g=CLK, s=q_low, b=VPW)
    Mn7 = nmos(2.4 * µ)(d=q_mid, g=ck4, s=q_low, b=VPW)
    Mn10 = nmos(2.4 * µ)(d=q_low, g=S_N, s=VSS, b=VPW)

    # keeper on Q
    Mpk = pmos(300 * n)(d=q_n, g=Q, s=VDD, b=VNW)
    Mnk = nmos(300 * n)(d=q_n, g=Q, s=VSS, b=VPW)
    Mp5 = pmos(300 * n)(d=Q, g=q_n, s=VDD, b=VNW)
    Mn8 = nmos(300 * n)(d=Q, g=q_n, s=VSS, b=VPW)
