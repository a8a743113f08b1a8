# Routed block: shiftreg8

shiftreg8 is an 8-bit dual-edge shift register, built to show that the library places and routes in a real block. Eight skb_decpff_1 form a chain from the serial input SI to Q[7:0], and SI is gated by EN through a skb_nand2_1 and a skb_inv_1, so every row cell with logic is used. OpenROAD places and routes it from source in every CI run with `block/flow.tcl`, our own script, and `block/stream.py` streams the GDS from the DEF with the cells' own layouts in place of the LEF macros (`make block`). The taps, endcaps and fill come from the flow.

| Pin | Direction | Edge | Layer |
| --- | --- | --- | --- |
| CLK | input | top | Metal2 |
| SI, EN | input | top | Metal2 |
| Q[7:0] | output | top | Metal2 |
| VDD, VSS | supply | bottom | Metal2, on the straps |
| VPW, VNW | bias | bottom | Metal2, on the straps |

## Floorplan

![shiftreg8 floorplan](block_shiftreg8.png)

The picture is drawn by `doc/block_picture.py` from the GDS that commit c3a0ce0 builds. Cells show as named frames, with the top level's Metal1 stripes, Metal2 straps, routing and pins.

The core holds four rows of 200 sites (96.00 um by 20.16 um), the first row flipped, so both long edges of the block are NWell. The core starts 1.44 um in from the left and right edges, which leaves room for the nBuLay that the cells draw 1.06 um past their sides and keeps the core's left edge on the 0.48 um Metal2 grid. The die is 98.88 um by 23.52 um. OpenROAD's floorplan snaps the core's bottom to a whole row height from the die origin, so the script places the rows one row up and then cuts the die to a margin of 1.68 um above and below. The Metal2 and Metal4 tracks sit on the site centres, 0.24 um from the core's left edge, as the template puts them.

| Row | Orientation | Cells with logic | Bias taps at (um) |
| --- | --- | --- | --- |
| 0 (bottom) | MX | none | 23.52, 45.60, 67.68, 89.76 |
| 1 | R0 | stage0, stage2, stage6 | 24.00, 69.12 |
| 2 | MX | stage1, stage3, gate_nand, stage5, stage7 | 46.56, 91.68 |
| 3 (top) | R0 | gate_inv, stage4 | 23.52, 45.60, 67.68, 89.76 |

`tapcell -distance 23` places 8 endcaps and 12 bias taps, and `filler_placement` fills the rest of the rows with 409 skb_fill_1. The ten cells with logic take 829.8 um2 of the 1,935.4 um2 core (42.9 %), or 945.9 um2 (48.9 %) with the taps and endcaps. stage4 sits between two taps of the top row, in one of the 44-site gaps that set the tap distance.

## Supply and bias grid

pdngen does not drop vias onto cell pins and removes a grid of bias straps alone as floating, so the script draws the grid itself as special wires. Every row gets a Metal1 stripe of exactly 0.22 um on each bias track, over the cells' own lines, and VDD and VSS follow the rails with 0.30 um stripes. Vertical Metal2 straps, 0.20 um wide, run over the endcap columns at both ends of the rows, where no cell has Metal2, with a Via1 at every stripe of their own net. They run down to the bottom edge, where each net has its pin.

| Net | Strap x (um) | Stripes y (um) |
| --- | --- | --- |
| VPW | 1.68 and 97.20 | 9.24, 10.92, 19.32, 21.00 |
| VNW | 2.16 and 96.72 | 5.88, 14.28, 15.96, 24.36 |
| VDD | 2.64 | 5.04, 15.12, 25.20 (rails) |
| VSS | 96.24 | 10.08, 20.16 (rails) |

The VPW and VNW straps stand at both ends, so each row's bias line is fed from both sides, but one pin each is enough because every stripe runs the full row. The bias nets carry only junction and leakage currents, so the drop along a row is negligible.

## Routing

The router uses Metal2 to Metal5 and needs no Metal1. CLK is routed from its pin as an ordinary net, because the cells hold no buffer and there is no clock tree. `detailed_route` must leave no violation, or the script stops. In the CI run of commit c3a0ce0 it left none.

## Checks

| Check | Result | Run |
| --- | --- | --- |
| sign-off routed (the block uses every row cell as drawn; DRC and LVS) | pass | CI run of c3a0ce0 |
| sign-off DRC of the block as a cell, with `density = true` | every rule but the density rules passes | same |
| sign-off LVS and extraction of the block as a cell (`parasitics = "rc"`) | pass | same |
| tie, ring and leak decks on the block (`make decks-block`) | 0 findings each | same |
| fault block_straps_removed (no VPW or VNW straps) | caught by tie, which reports each well as reaching its bias net "only inside cells, not at a top-level pin" | same |

The density rules are listed as open in `signoff/pending`. The kit's global minimum densities (AFil.g, GFil.g, M1.j to M5.j, and the top metals) are chip rules, and a block that is all cells cannot meet them alone. In the drc check of the CI run of c3a0ce0, the kit's density deck gives Activ 11.0 %, GatPoly 5.2 %, Metal1 18.5 %, Metal2 7.0 %, Metal3 2.7 %, Metal4 0.5 % and nothing above. The kit's filler (`scripts/filler.py`), run on the streamed block, added nothing, because it fills only inside a seal ring. The block therefore has no metal fill, and no fill script of our own exists yet.

The worst distance from an Activ to a contacted tie of its own well, measured inside the well with row ends included (`python -m skbias.ties`, in `make decks-block`), is 11.02 um for N+ Activ to a P+ tie and 11.26 um for P+ Activ to an N+ tie. Both lie well inside the 20 um of LU.a and LU.b, which the kit's DRC judges on the block.

## Shift bench

`benches/shift.py` simulates the RC-extracted block that `signoff extract` writes. The clock pin is driven by the kit's sg13g2_buf_8 from an ideal 30 ps ramp, on a supply of its own. The half period is 1 ns. SI carries the 9-bit pattern 000110110 and then zeros until its last bit reaches Q[7], 16 edges in all, so every stage sees every old and new Q on both clock edges. At the sixth edge SI stays high while EN gates a 0 in. Q is read 0.9 of a half period after each edge, before the next edge arrives, and an error is a Q more than 10 % of VDD from the bit that should have reached it. The bench refuses a netlist whose CLK net holds no resistor, because a C-only extraction puts every clock gate on one node.

In the sign-off run each corner runs zero bias and the end of the bias range that pushes it further: VPW and VNW 0.4 V reverse at ss, where the flip-flop is slowest, and 0.05 V forward at ff, where the race is tightest. That is five transients. `--all-bias` runs both ends at every corner, nine transients, and is not part of CI.

The clock arrival at a stage is the time at which the gate node of the stage's first clock inverter crosses half supply, and the skew is the largest spread of the eight arrivals over every edge and bias point of the run.

| Corner | Errors, zero bias | Errors, reverse | Errors, forward | Skew (ps) | Elmore skew (ps) | Race margin (ps) | Clock net (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 0 | 0 | 6.41 | 6.25 | 51.2 | 184.1 |
| ss | 0 | 0 | 0 | 6.12 | 6.18 | 39.2 | 181.5 |
| ff | 0 | 0 | 0 | 6.88 | 6.39 | 35.1 | 189.6 |

The table comes from `python3 benches/shift.py --corner C --all-bias` at commit c3a0ce0, on the netlist that `signoff extract` wrote from the same tree, and the race margins from the decpff_race bench of the CI run of c3a0ce0. The CI run of c3a0ce0, with its five transients, gave the same errors and skews of 6.38, 6.09 and 6.89 ps at tt, ss and ff. The `[[spec]]` rows hold the errors to 0 and the skew to under 20 ps, which is the least race margin that decpff_race_margin allows at any corner. A `[[goal]]` also records the least race margin less the largest skew (28.2 ps in that run).

The Elmore skew is the second opinion. The bench takes the extracted CLK net's resistors and capacitances (`skbias/rcnet.py`), adds the gate capacitance that the driver's charge shows beyond the wiring (92.1 fF at tt), spread over the clock gates by their area, and solves for the first moment of each stage's clock input. The driver's edge is much slower than the net's time constants, so the delay difference between two nodes approaches the difference of their first moments. At tt the two agree within 0.2 ps, and at ff within 0.5 ps. Stage 0 sits at the far end of the net, 12.0 ps after the pin, and stage 7 at 5.8 ps.

At ss with reverse bias the flip-flop's own function bench finds two late rising Q (decpff_function, listed in `signoff/pending`), and the block does not. The function bench reads Q 450 ps after an edge, and this bench reads it 900 ps after, just before the next edge. Q in the block has reached its level by then, so the listed errors are late Q, not lost bits.

A run of the tt corner with a 1 ps step limit (`python3 benches/shift.py --corner tt --max-step 1` at commit 4586eeb, whose bench ran all three bias points) gave the same skew, 6.41 ps, and the same errors as the run at 10 ps. It took 18 min of CPU for the three transients, against 2.2 min at 10 ps. ngspice runs this netlist with KLU (`.options klu`), which in a 3 ns trial was 4.5 times faster than the default sparse solver and gave waves within 0.2 uV of it.

## CI time

Each block step was timed alone at commit c3a0ce0, held to two cores (`taskset -c 2,3`) on a built checkout. The plan gives the routed block with its checks 6 min on two cores and the shift bench 3 min.

| Step | Time on two cores |
| --- | --- |
| OpenROAD flow and stream-out (`make block`) | 6.6 s |
| decks and tie distances on the block (`make decks-block`) | 11.5 s |
| extraction with wire resistance (`signoff extract signoff/skbias.toml shiftreg8`) | 3.4 s |
| shift bench at tt, ss and ff, five transients | 49 s, 41 s and 40 s, 130 s in all |

The sign-off run also judges the block in its drc, lvs, pex and routed checks, beside the cells and the array, and its faults check rebuilds the block once for block_straps_removed. `doc/budget.md` gives the whole CI run.
