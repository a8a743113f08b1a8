# Liberty probe: the hand-written skb_decpff_1.lib against the schematic, typical corner only
# Its own name, so that the run does not empty build/signoff/probe, which another configuration uses.
name = "decpff_liberty"
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["tests/cases/decpff_liberty/skb_decpff_1.lib"]

[library]
cells = ["skb_decpff_1"]
schematic = "spice/{cell}.spice"
verilog = "tests/cases/decpff_liberty/{cell}.v"
bias = {VNW = "vdd", VPW = "0"}
