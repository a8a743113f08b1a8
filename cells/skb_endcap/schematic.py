# skb_endcap: NWell wall at a row end, no devices
import hdl21 as h


@h.module
class skb_endcap:
    VDD, VSS, VNW, VPW = h.Inout(), h.Inout(), h.Inout(), h.Inout()
