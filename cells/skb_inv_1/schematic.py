# skb_inv_1: Y = !A, sized as the kit's inv_1
import hdl21 as h
from hdl21.prefix import n, µ

Nmos = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=740 * n, l=130 * n)
Pmos = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=1.12 * µ, l=130 * n)


@h.module
class skb_inv_1:
    A = h.Input()
    Y = h.Output()
    VDD, VSS, VNW, VPW = h.Inout(), h.Inout(), h.Inout(), h.Inout()

    MP0 = Pmos(d=Y, g=A, s=VDD, b=VNW)
    MN0 = Nmos(d=Y, g=A, s=VSS, b=VPW)
