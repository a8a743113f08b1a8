# skb_decpff_1

skb_decpff_1 is the dual-edge conditional pre-charge flip-flop of "Conditional Pre-Charge Techniques for Power-Efficient Dual-Edge Clocking" (section 2), sized again for the kit's 1.2 V devices. Q takes the value of D after every clock edge, rising and falling, so a register clocked at half the frequency carries the same data rate as a single-edge one. This note covers the schematic (`cells/skb_decpff_1/schematic.py`, exported to `spice/skb_decpff_1.spice`), the layout (`cells/skb_decpff_1/skb_decpff_1.stick`) and the benches that judge both.

| Port | Direction | Function |
| --- | --- | --- |
| D | input | data |
| CLK | input | clock, both edges |
| Q | output | stored value |
| VDD, VSS | supply | rails |
| VNW, VPW | bias | NWell and isolated p-well |

## How it works

A NAND and four inverters make two short transparency windows, one after each clock edge. After the rising edge the window is open while CLK and nd are both high, and nd falls once the edge has passed inv1, inv2 and the NAND. After the falling edge the window opens when nd rises and closes when ck4, the clock through all four inverters, falls. Outside the windows the internal node S_N holds D nand Q. Inside a window S_N can fall through Mn1, Mn2 and Mn3 (or Mn4), and Q follows S_N: Mp6 pulls Q high when S_N is low, and the stack of Mn5, Mn6 (or Mn7) and Mn10 pulls Q low when S_N is high. A small keeper holds Q between windows.

The pre-charge is conditional. S_N is pulled high through Mp2a or Mp2b only while Q is low, so when D and Q are both 1, S_N stays low from one edge to the next and the window logic is the only thing that switches. When Q is high, S_N simply follows D through Mp7, Mn1 and Mn9.

D reaches Mp7 and Mn1 through two inverters (Mnd1/Mpd1 and Mnd2/Mpd2). They are not in the paper. We added them because the window makes the cell transparent for its whole width, and without the delay a D that changes shortly after an edge still passes. In a shift register that would move a bit two stages on one edge. The delay moves hold ahead of the fastest clock-to-Q by the margin that the specification asks for, and costs the same time in set-up and in t_D.

## Reconstruction

Our copy of the paper has the text of section 2 but not figure 1. The circuit was rebuilt from the text, keeping every transistor name that the text uses as an instance name.

| Device | Type | W / L (um) | Gate | Role |
| --- | --- | --- | --- | --- |
| Mni1, Mpi1 | inv1 | 0.30, 0.45 / 0.13 | CLK | ck1 = !CLK |
| Mni2, Mpi2 | inv2 | 0.30, 0.45 / 0.13 | ck1 | ck2, the clock delayed |
| Mni3, Mpi3 | inv3 | 0.60, 1.05 / 0.13 | ck2 | ck3 |
| Mni4, Mpi4 | inv4 | 0.60, 1.05 / 0.13 | ck3 | ck4, closes the falling-edge window |
| Mpnd1, Mpnd2 | NAND pull-up | 2.10 / 0.13 | CLK, ck2 | nd = CLK nand ck2 |
| Mnnd1a, Mnnd2a, Mnnd1b, Mnnd2b | NAND pull-down | 0.75 / 0.13 | CLK, ck2 | two chains in parallel |
| Mnd1a, Mnd1b, Mpd1a, Mpd1b | D delay | 0.30 (n), 0.45 (p) / 0.13, two high | D | d_n |
| Mnd2, Mpd2 | D delay | 1.00, 1.20 / 0.13 | d_n | d_in, the delayed D |
| Mp7 | PMOS | 2.78 / 0.13 | d_in | raises S_N when D is low (the D-falling path) |
| Mp2a, Mp2b | PMOS | 0.45 / 0.13 | Q | let the pre-charge act only while Q is low, one for each branch |
| Mp1 | PMOS | 0.45 / 0.13 | nd | pre-charge outside the rising-edge window |
| Mp3, Mp4 | PMOS | 0.45 / 0.13 | CLK, ck4 | pre-charge outside the falling-edge window |
| Mn1 | NMOS | 2.00 / 0.13 | d_in | evaluation, the D-rising path |
| Mn2 | NMOS | 2.00 / 0.13 | nd | evaluation, open in both windows |
| Mn3, Mn4 | NMOS | 2.00 / 0.13 | CLK, ck4 | evaluation, rising and falling window |
| Mn9 | NMOS | 1.00 / 0.13 | Q | holds S_N low while D = Q = 1 |
| Mp6 | PMOS | 2.78 / 0.13 | S_N | sets Q |
| Mn5 | NMOS | 2.40 / 0.13 | nd | resets Q, open in both windows |
| Mn6, Mn7 | NMOS | 2.40 / 0.13 | CLK, ck4 | reset, rising and falling window |
| Mn10 | NMOS | 2.40 / 0.13 | S_N | resets Q when S_N is high |
| Mpk, Mnk | keeper inverter | 0.30 / 0.13 | Q | q_n |
| Mp5, Mn8 | keeper feedback | 0.30 / 0.13 | q_n | hold Q between windows |

The widths follow the layout. Every stack device is two fingers of one strip width (1.00 um for the S_N stack, 1.20 um for the Q stack, 1.39 um for Mp6 and Mp7), and the narrow devices take the least width that holds a contact (0.30 um). Three changes came from the layout and are not in a plain reading of the paper. Mp2 is split in two so that each pre-charge branch is a strip of its own with no contact on its middle nodes. The NAND pull-down is two chains in parallel, each a folded strip. The first stage of the D delay is a two-high stack at the short length, because the stick format draws every gate at 0.13 um.

The text leaves these points open, and we chose as follows.

- **Window generator.** The text says that the rising-edge window is set by inv1, inv2 and the NAND, and the falling-edge window by the NAND, inv3 and inv4. We enumerated every way of connecting one two-input NAND and four inverters to CLK, with an evaluation stack of the form A and (B or C) as the text's Mn2 with Mn3 or Mn4 implies, in a unit-delay model. No arrangement makes both windows exactly as the text reads, because a NAND output that rises on the falling edge cannot reach a signal that falls on it through two more inversions. Among those with equal windows we took nd = CLK nand ck2, window = nd and (CLK or ck4), with ck4 the clock through four inverters in a chain. Both windows are then three gate delays wide in the unit model: the NAND opens the falling-edge window and inv3 and inv4 extend its close beyond inv2.
- **Pre-charge network.** "The path through either Mp1 or Mp3, Mp4" is read as Mp1 in parallel with Mp3 and Mp4 in series, with the same gates as Mn2, Mn3 and Mn4, so it is the complement of the evaluation stack. Mp2, gated by Q, puts it in series with VDD, which makes the pre-charge conditional. The layout draws it as Mp2a and Mp2b, one for each branch. The text does not name Mp2, Mp5 or Mn8, and we gave those names to the Q condition and the keeper feedback.
- **Mn9** sits from the node below Mn1 to VSS, gated by Q, so that S_N = !D through Mp7, Mn1 and Mn9 while Q is high.
- **Order in the Q stack.** The paper lists the reset path as Mn10-Mn5-Mn6. We put the window devices next to Q and Mn10 at the bottom. With Mn10 on top, Q is joined to the discharged stack nodes after a falling-edge window (nd high, CLK and ck4 low) whenever S_N rises, and loses up to a third of its swing. The order costs about 20 ps on the D-falling path at tt (a least D-to-Q of 237 ps against 218 ps with Mn10 on top), because Mn10 switches last and must also discharge the stack nodes, and it gains about 9 ps of falling-edge clock-to-Q with early data, which the race margin needs. It still shares some charge: a D pulse that returns shortly before the edge moves Q by up to 0.24 V (review F3).
- **Keeper.** The text only implies one. A plain keeper (inverter and feedback pair) was used. The schematic first gave it a high trip point, so that a falling Q is not pulled back, and the layout holds all four devices at 0.30 um.
- **D delay**, described above, is ours.

## Layout

The layout is a stick file compiled like every other cell (`doc/stick.md`), 42 sites wide and one site tall. It uses two additions to the format that the gates do not need: a width for each strip, so that the stacks can use the taller site's room, and Metal2 wires with Via1 inside the cell. Both rows run left to right through the same blocks.

| Columns | Block | NMOS strips | PMOS strips |
| --- | --- | --- | --- |
| 0 to 20 | window generator | NAND pull-down chains (0.75), inv1 and inv2 (0.30), inv3 and inv4 (0.60) | NAND pull-up (1.05), inv1 and inv2 (0.45), inv3 and inv4 (1.05) |
| 22 to 30 | D delay | the two-high stack (0.30), Mnd2 (1.00) | the stack (0.45), Mpd2 (1.20) |
| 32 to 52 | S_N stage | Mn1 folded around S_N, then Mn2, Mn3, Mn4 and Mn9 in one strip (1.00) | Mp7 (1.39), the two pre-charge branches in one strip (0.45) |
| 54 to 70 | Q stage | Mn5, Mn6, Mn7 and Mn10 in one folded strip (1.20) | Mp6 (1.39) over the two Mn10 fingers |
| 72 to 76 | keeper | 0.30 | 0.30 |

Gate contacts sit on signal tracks 4 to 8 between the rows, as far as each column's strips allow. Metal1 carries the short nets and the joins inside strips. Metal2 carries the nets that cross blocks, one net to a track over a stretch, and the middle nodes of the folded stacks.

| Metal2 track | Nets |
| --- | --- |
| 3 | s_mid in the S_N stage, q_low in the Q stage |
| 4 | q_mid in the Q stage |
| 5 | d_in from the D delay, then CLK in both stages |
| 6 | ck2 in the window generator, then ck4 |
| 7 | CLK out of the window generator, then Q |
| 8 | nd |
| 9 | S_N from the pre-charge strip to Mp6 and Mn10 |

D, CLK and Q are Metal1 pins on track 4 with a Via1 landing on Metal2 tracks 13, 2 and 41. Metal2 crosses those tracks above the landings and never below them, so a router leaves each pin towards VSS or through a stacked Via2 (review of the layout, row L2).

The cell is 101.61 um2 (sign-off figure skb_decpff_1.area_um2), 2.07 times sg13g2_dfrbpq_1 (48.99 um2), against an aim of 1.5 times. It was first too wide for a block, when the template's tap distance of 10 um left at most 38 sites between taps in inner rows (review row L1). The tap distance is now 23 um, which leaves 44 free sites between taps in the first and last rows, and the routed block places all eight instances (`doc/block.md`). With these devices the NMOS row sets the width: 30 gates need 61 columns, and every break between strips adds two. The tightest arrangement we worked out on paper, without drawing it, shares rail columns between the window generator's inverters and the NAND, between Mnd2 and Mn9, and joins the two S_N strips, which gives 71 columns or 39 sites. One gate fewer reaches 38 sites, and the D delay's two-high stack is the candidate once the format can draw one long-channel gate. The Metal2 of the cell also closes 41 of its 42 Metal2 tracks to routing through it (review row L9).

## Critical paths

The two paths that the specification balances run from D to Q with the window open:

- D falling: d_in falls, Mp7 raises S_N, and Mn10 with Mn5 and Mn6 (or Mn7) pulls Q low.
- D rising: d_in rises, Mn1, Mn2 and Mn3 (or Mn4) pull S_N low, and Mp6 raises Q.

Each path delay is the least D-to-Q of its data edge over the set-up time, taken at each clock edge. The mismatch is their difference over the larger, at the worse of the two clock edges.

## Bias range

The benches sweep five bias points: zero, both wells reverse biased by 0.4 V (VPW at -0.4 V, VNW at VDD + 0.4 V), both forward biased by 0.05 V, and the two mixed corners of that range. The forward end stays below the limit that the plan's characterisation section gives for the nand2 at ss (below 0.10 V), where the junction current into the wells reaches the off-current. We did not read the process specification's device limits for the reverse end, because no PDF reader is installed here. The bias study will settle the range, and the benches take it from `BIAS` in `benches/flop.py`.

The range must hold during power-up and power-down as well, so VNW may never be more than 0.05 V below VDD, and VPW never more than 0.05 V above VSS. Note that a body-bias generator supplied from VDD would leave both nets at 0 V while VDD rises. Every PMOS source junction in the NWell is then forward biased by the whole supply, which draws a large current and risks latch-up. The bias nets must therefore be driven, or held at VDD and VSS, before VDD rises and until it has fallen. The benches hold the wells inside the range from the first instant, so they do not exercise this.

## Benches

`benches/flop.py` holds every bench and prints its figures as "name = number". The sign-off run calls it through a `[[bench]]` per figure group, on the netlist that the run hands it. The load is four skb_inv_1 inputs, and the clock and data are 30 ps ramps. The transients go through the project's ngspice runner (`skbias/ngspice.py`), which the characteriser will share. It writes the corner header and a `.spiceinit` with the kit's OSDI models and one thread, and runs each ngspice process in the run folder of a slot. A slot is one of a set of lock files, one for each core the process may use, and every runner of the checkout draws from the same set (in `build/ngspice/slots`, or in the folder that `SKBIAS_NGSPICE_SLOTS` names). The twelve bench runs that the sign-off run starts side by side, one for each bench and corner, therefore never hold more ngspice processes than there are cores.

| Bench | Prints | Corners | Transients per corner |
| --- | --- | --- | --- |
| decpff_paths | both path delays at both edges, mismatch_pct, t_D, both optimal set-ups, both clock-to-Q and their push-out, the 10 % set-ups | tt, ss | about 150: a 25 ps grid from -100 to 400 ps for each edge and data edge, then four halving steps around each curve's least D-to-Q and around the t_D optimum |
| decpff_window | capture_margin_ps | ss | 20: five bias points, two edges, two data values, D at the stated set-up |
| decpff_race | margin_ps, cq_ps, hold_ps | tt, ss, ff | 200: five bias points, two edges, two data values, a hold bisection of seven steps from -60 to 196 ps, with Q driving one D input of a second skb_decpff_1 as in a shift register |
| decpff_function | errors | tt, ss, ff | 5: one sequence of 17 edges at each bias point |
| decpff_precharge | S_N transitions while D = Q = 1, while D toggles, while D = Q = 0 | tt, ss, ff | 1 |

Every transient runs with a 10 ps step limit and a 1 ps print step (`.tran 1p STOP 0 10p`). A capture transient ends as soon as its outcome is fixed: past the edge and past the return of D, with the window's closing node below half supply and Q within 5 % of its new rail. Outside its windows the cell cannot change Q, so nothing that comes later can change the result. The reset stack conducts only in a window, and Mp6 can only pull Q up while Q is already high, because the pre-charge holds S_N high while Q is low. A bit that is lost runs the whole 0.5 ns after the edge. Much of the cost of a transient is fixed: of the 1.06 s that a 1.8 ns race transient at ff takes on its own, about 0.45 s goes to reading the models and finding the operating point before the first step. The runner therefore gives the transients of one circuit to as few ngspice processes as keep every worker busy, and alters the sources (clock, data and the two wells) between runs. One trap came with it: ngspice keeps a stop condition that is first met at the last point of a run pending, and the next run in the same process then stops at its first point. The runner adds `time < STOP` to every stop condition for that reason, and a test runs such a case in real ngspice.

Every bench but the race bench loads Q with four skb_inv_1. The race is between one stage and the next in a shift register, so there Q drives one D input of a second skb_decpff_1: the lighter load gives the least clock-to-Q. A capture is a Q that ends within 10 % of its rail and whose clock-to-Q is at most 10 % above its value with early data (500 ps of set-up). Hold is the least time after the edge at which D may return to its old value and still give a capture. The t_D search follows the paper and asks only for a correct Q: t_D = max(t_DC,f + t_CQ,r, t_DC,r + t_CQ,f), least over every sampled pair of set-up times, where each clock-to-Q is the slower of the two data values. It then reports the push-out at the optimum.

### Step limit

Each kind of bench was run once more with a 1 ps step limit, on the same extracted netlist, to show what the 10 ps limit costs. Both columns come from `python3 benches/flop.py BENCH --corner CORNER --netlist NETLIST --max-step 10` (and `--max-step 1`) at commit 171c085, run outside the sign-off run on the netlist that `signoff run signoff/skbias.toml --only pex` extracted from the layout of commit 1399ec7. The layout has not changed since.

| Bench | Figure | Corner | 10 ps | 1 ps | CPU time, 10 ps / 1 ps |
| --- | --- | --- | --- | --- | --- |
| decpff_paths | t_D | tt | 319.4 ps | 319.4 ps | 57 s / 234 s |
| decpff_paths | path delay, D rising / D falling (worse edge) | tt | 252.3 / 262.1 ps | 252.5 / 261.9 ps | |
| decpff_window | capture_margin_ps | ss | 70.0 ps | 70.3 ps | 11 s / 38 s |
| decpff_race | margin_ps | ff | 35.1 ps | 36.1 ps | 126 s / 548 s |
| decpff_race | early clock-to-Q, forward bias, rising edge | ff | 35.7 ps | 36.1 ps | |
| decpff_function | errors, and Q after edge 6 with both wells and with the NWell reverse biased | ss | 2, 0.905 and 0.956 V | 2, 0.904 and 0.954 V | 12 s / 83 s |
| decpff_precharge | S_N transitions: D = Q = 1, D toggling, D = Q = 0 | tt | 0, 10, 0 | 0, 10, 0 | 4 s / 28 s |

Every pair agrees within 1 % or 1 ps. The race margin is the loosest, at 1.0 ps, and its least case moves: with the 10 ps limit it is the falling edge at zero bias, with 1 ps the rising edge at forward bias. Every early clock-to-Q of the race bench agrees within 0.4 ps, and each hold is equal in both runs or one bisection step (2 ps) apart. The CPU times (user and system) were taken with all ten runs side by side on 8 cores and show the ratio only. The same benches at commit dfe8356, before transients shared their ngspice processes, gave the same figures to the last digit.

The stated set-up times are 350 ps for both edges (`SETUP` in `benches/flop.py`). They are the least set-ups at which both data values keep their clock-to-Q within 10 % at ss over the bias range, 340 ps at full reverse bias, rounded up. The characteriser will replace them with its own tables.

## Results

The extracted column comes from the sign-off run of `.ci/run` on a clean clone of commit d1918ae, held to two cores, whose spec check simulates the netlist of `signoff extract` (36.2 fF of wiring, sign-off figure skb_decpff_1.wiring_fF) at the 10 ps step limit. The schematic column comes from `benches/flop.py` run on its own on the schematic netlist of the same sizing, one bench and corner at a time (`python3 benches/flop.py window --corner ss --netlist ...`).

| Figure | Corner | Schematic | Extracted | Limit |
| --- | --- | --- | --- | --- |
| path delay, D rising (worse edge) | tt | 258.3 ps | 252.3 ps | |
| path delay, D falling (worse edge) | tt | 263.9 ps | 262.1 ps | |
| path mismatch | tt | 3.65 % | 3.73 % | at most 5 % |
| capture margin, least over edges, data and bias | ss | 54.5 ps | 70.0 ps | at least 10 ps |
| race margin into the next stage, least over edges and bias | tt / ss / ff | not run / not run / 36.7 ps | 51.2 / 39.2 / 35.1 ps | at least 20 ps |
| function errors | tt / ss / ff | not run | 0 / 2 / 0 | 0 |
| S_N transitions with D = Q = 1 over ten edges | tt, ss, ff | not run | 0 | 0 |
| S_N transitions with D toggling over ten edges | tt, ss, ff | not run | 10 | |
| t_D | tt / ss | not run | 319.4 / 527.1 ps | stretch: 313.5 / 505.4 ps |

Both capture margins are least at the falling edge with D = 1 and the PMOS reverse biased, and every race margin at the falling edge. Since the paths and t_D share one bench, the sign-off run now also has the path delays at ss: there the mismatch is 6.01 % (400.5 against 426.1 ps, both at the falling edge). No row bounds it, because the paths are balanced at tt. The capture margin grows after extraction because the window closes later (381.3 against 325.2 ps in the least case) by more than clock-to-Q grows (311.4 against 270.8 ps). The two function errors are that same falling edge at ss with both wells, or the NWell alone, reverse biased: Q is at 0.905 and 0.956 V 450 ps after the edge, where the bench asks for 90 % of VDD (0.97 V). S_N takes about 200 ps to fall through the reverse-biased NMOS stack and Q another 200 ps to rise through Mp6, against the keeper's Mn8 until q_n falls. Scaling devices in a copy of the extracted netlist and running the same transient moved the time to 90 % from 477 ps by -13 ps for the S_N stack 15 % wider, -15 ps for the NAND pull-up 20 % wider, -21 ps for Mp6 10 % wider and -6 ps for Mnk 50 % wider. The S_N stack and the NAND pull-up together, with Mp6 14 % wider, came to 421 ps. Mp6 cannot grow in the present routing. We drew a trial layout (not kept) with three CLK fingers in the NAND pull-up (Mpnd1 3.15 um, Mpnd2 1.05 um) and the keeper's feedback devices as two-high stacks, 43 sites wide. Its sign-off run on the working tree passed DRC, LVS, the fault check and the function row (0 errors at every corner) with a capture margin of 93.6 ps, but the path mismatch rose to 5.33 % and the race margin at ss fell to 19.9 ps, because the falling-edge window opened earlier. A weaker second stage of the D delay, tried in copies of that extracted netlist, lowered the race margin at ss further (11.2 and 13.4 ps). So the row stays open, and the window and the two paths must be sized again together. The t_D stretch rows are missed by 2 % at tt and 4 % at ss, because the sizing gave up speed for the windows' margins.

The timing table sets skb_decpff_1, extracted, beside the kit's sg13g2_dfrbpq_1, measured with the same bench (`python3 benches/flop.py paths --cell sg13g2_dfrbpq_1 --corner tt`, and ss). The figures of skb_decpff_1 come from the same sign-off run as the results above, and those of the kit cell from the run of commit dbfa203, at a 1 ps step on a 10 ps grid. Run again at commit 171c085, the bench gives the kit cell a D-to-Q of 313.7 ps at tt and 505.3 ps at ss, so the constants stand. The kit cell is a single-edge flip-flop, so its D-to-Q at optimal set-up stands in the t_D column, as the paper does.

| | skb_decpff_1 tt | skb_decpff_1 ss | sg13g2_dfrbpq_1 tt | sg13g2_dfrbpq_1 ss |
| --- | --- | --- | --- | --- |
| t_D, or D-to-Q at optimal set-up | 319.4 ps | 527.1 ps | 313.5 ps | 505.4 ps |
| optimal set-up, rising / falling edge | 142.2 / 129.7 ps | 253.1 / 212.5 ps | 116.2 ps | 199.4 ps |
| clock-to-Q at the optimum, rising / falling | 122.2 / 177.2 ps | 183.4 / 274.0 ps | 197.2 ps | 306.0 ps |
| push-out at the optimum, rising / falling | -5.0 / -2.9 % | -3.1 / -2.3 % | 11.9 % | 12.3 % |
| clock-to-Q with early data, rising / falling | 128.7 / 182.4 ps | 189.3 / 280.5 ps | 176.2 ps | 272.5 ps |
| set-up for 10 % push-out, rising / falling | 187.5 / 150 ps | 300 / 237.5 ps | 120 ps | 210 ps |

A push-out below zero means that the slower data value was a little faster at the optimum than with early data. The set-ups for 10 % push-out are the least sampled set-ups that meet the bound, so where no halving step fell near them they are only as fine as the 25 ps grid. The energy per bit was measured only on the earlier schematic (85.5 fJ at tt and 67.2 fJ at ss against 50.3 and 40.1 fJ for the kit cell), by `python3 benches/flop.py energy` over 16 bits at 500 Mbit/s, with skb_decpff_1 clocked at 250 MHz and the kit cell at 500 MHz. It sums the cell's supplies (VDD, VNW and VPW) and the supplies of the two skb_inv_1 that drive CLK and D. Of the 85.5 fJ at tt, 15.4 fJ is the clock driver and 1.2 fJ the data driver. On that schematic the dual-edge cell was faster than the kit's flip-flop by about 8 % at tt and 10 % at ss and spent 70 % more energy per bit. Extracted and sized for its margins, it is slower by 2 % at tt and 4 % at ss. Its set-up is larger, mostly the D delay.

## Second opinions

Each kind of figure was compared once with a plain ngspice deck written by `benches/crosscheck.py`, which reads its results from `.meas` lines and shares no code with `benches/flop.py`. The table below was made on the earlier sizing (commit 277210d). On the drawn cell we repeated three of its rows on the extracted netlist of the e0c569f run, with the same decks: t_D at tt came to 318.6 ps against the bench's 318.4 ps, t_D at ss to 526.9 against 527.4 ps, and the capture case at ss (rising edge, D = 1, zero bias) to a clock-to-Q of 183.2 ps and a close of 330.3 ps against 182.9 and 330.2 ps.

| Figure | Bench | Second opinion |
| --- | --- | --- |
| t_D at tt | 288.5 ps | 289.2 ps: one transient with D toggling before every edge at the two optimal set-ups, t_D computed with the paper's formula from the clock-to-Q that `.meas` reports |
| t_D at ss | 454.9 ps | 455.1 ps, the same way |
| clock-to-Q with early data, falling edge, tt | 155.1 ps | 155.1 ps |
| rising-edge window at tt (CLK to nd falling) | 147.6 ps in the cell, from the plain deck of the capture margin run at tt | 124.4 ps as the sum of inv1 (22.5), inv2 (54.1) and the NAND (47.8), each alone with its own gate load and a 30 ps input ramp. The cell's own slower edges account for the rest. |
| capture margin, ss, rising edge, D = 1, zero bias | 48.5 ps (clock-to-Q 179.1, close 227.6) | 48.4 ps |
| hold into the next stage, tt, falling edge, zero bias | 21.9 ps | D back 4 ps earlier loses the bit, 4 ps later keeps it |
| clock energy per bit, tt | 15.4 fJ | 13.8 fJ from CLK's own capacitance (19.1 fF, charge over swing) times VDD squared over two edges per period. The driver's own capacitance makes up the rest. |

The path delays are least D-to-Q values of the same curves that the t_D search samples, so the t_D comparison covers them. The pre-charge count with D toggling (10 over ten edges) agrees with a hand count: each edge changes Q, and S_N moves once for each change of Q.

## Liberty form

Liberty for this cell must load D on both edges. `clocked_on_also` is not used, because it describes a master-slave flip-flop. A probe Liberty, written as text rather than by a characteriser, is kept in `tests/cases/decpff_liberty/`. It has a `statetable` on CLK and D with rising and falling edge rows, rising_edge and falling_edge arcs, set-up and hold on both edges and min_pulse_width for both phases, and went through the sign-off command's logic, liberty and arcs checks (`signoff run tests/cases/decpff_liberty/probe.toml --only logic,liberty,arcs`). The probe's numbers belong to an earlier sizing of the schematic, whose hash its header names, and its README has the full account.

- **Read.** OpenSTA and Yosys accept the file. The statetable is taken as the function, and the logic check's stimulus has falling edges that change Q, so capture on both edges is simulated.
- **Simulated.** Both clock-to-Q arcs (one grid point and one point between entries for each table), set-up and hold on both edges at one grid point (it must work a few ps beyond the value and be disturbed 30 % short of it), both pulse widths when written as a timing group, and pin capacitance.
- **Not noticed.** A missing falling_edge arc is only noted. Missing setup_falling and hold_falling are not noticed at all, because the command looks for a missing constraint only on pins that an ff or latch group names. Report items do not name the edge, so two items share each name. min_pulse_width written as attributes is only noted as not simulated.
- **Left to our constraint check.** Constraints are compared only roughly (the command says so), at tt only, with the wells at the rails, and no trial changes D twice within one clock phase. Nothing compares clock-to-Q with hold, which is the race that the decpff_race_margin row bounds. No product Liberty is written yet: the characteriser will write it, and `todo:check:constraint` stays open.

## Open points

- **Width.** The cell is 42 sites. It fits between the taps at the tap distance of 23 um, which was chosen for it, and a narrower cell would allow a shorter distance (layout section, review row L1).
- **Function at ss with reverse bias.** Two errors remain on the extracted netlist, as described under the results.
- **D pulse with Q = 1** (review F2, `todo:case:decpff_d_pulse_q_high`). With Q = 1, a D pulse to 0 that returns at the stated set-up left S_N part way down when Mn9 was 0.15 um, because S_N can fall back only through Mn1 and Mn9. Mn9 is now 1.0 um wide, and no bench tries this arc yet. A D pulse of about 250 ps across the edge can leave Q near mid-rail for hundreds of ps before the keeper resolves it, so the cell is not meant for synchronisers.
- **Keeper.** All four keeper devices are 0.30 um, which lowers the trip point that the schematic had chosen (review row L6). The extracted runs above pass with it except the two function errors, where the keeper's Mn8 slows the rise of Q.
