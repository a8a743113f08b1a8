# skb_fill_1: rails, bias lines and wells only
import hdl21 as h


@h.module
class skb_fill_1:
    VDD, VSS, VNW, VPW = h.Inout(), h.Inout(), h.Inout(), h.Inout()
