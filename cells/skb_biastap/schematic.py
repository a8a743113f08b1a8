# skb_biastap: ties the p-well band to VPW and the NWell to VNW
import hdl21 as h


@h.module
class skb_biastap:
    VDD, VSS, VNW, VPW = h.Inout(), h.Inout(), h.Inout(), h.Inout()
