# skb_nand2_1: Y = !(A & B), sized as the kit's nand2_1
import hdl21 as h
from hdl21.prefix import n, µ

Nmos = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=740 * n, l=130 * n)
Pmos = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=1.12 * µ, l=130 * n)


@h.module
class skb_nand2_1:
    A, B = h.Input(), h.Input()
    Y = h.Output()
    VDD, VSS, VNW, VPW = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    stack = h.Signal()

    MP0 = Pmos(d=Y, g=A, s=VDD, b=VNW)
    MP1 = Pmos(d=Y, g=B, s=VDD, b=VNW)
    MN0 = Nmos(d=Y, g=A, s=stack, b=VPW)
    MN1 = Nmos(d=stack, g=B, s=VSS, b=VPW)
