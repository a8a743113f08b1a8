Design review of the skbias architecture
========================================

The skbias architecture was reviewed as a plan, before any design work
began. The reviewers had only the requirements and the plan, and each of
them looked for one kind of fault: ordinary operation, limits with errors
and mode changes, or budgets. They worked concrete cases through the plan
with the kit's rule values and models, and the plan was corrected after the
review. A fault that more than one reviewer found is listed once, as rows 1
to 12. Rows 13 to 16 come from a second reading of the plan and of the
specification, in which nothing was simulated. Rows 17 to 21 come from one
reviewer's reading of the plan change that followed, with schematic
simulations of the kit's inv_1, nand2_1 and dfrbpq_1 sizes at ss. Rows 22
to 25 come from the review of the tap distance, the bias straps, the
block's extraction and the budget.
Where the part that a row
touches is not built yet, the row stands in the pending list, and its rule
is stated here for the part that will carry it. Sections named in the table
are those of the skbias architecture unless another document is given.

.. list-table:: Failing cases found in the plan
   :header-rows: 1
   :widths: 3 32 8 27 18 12

   * - \#
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run that covers it
     - Status
   * - 1
     - With VSS on track 0 and VPW on track 1, M1.b leaves the rail no more
       than 0.15 um inside the cell, so every VSS contact and its Activ
       cross the row edge. Each cell is clean on its own. Two cells one site
       apart in rows that share the rail leave 0.18 um between their Activ
       against 0.21 um for Act.b, and a tap above a mirrored cell breaks
       Act.b and pSD.d. A rail wider than 0.30 um beside a bias line also
       falls under M1.e.
     - serious
     - Fixed in the template (section Library template). VPW is on track 2
       and VNW on track 10, and the rail contacts sit on Metal1 tabs. Every
       Activ stays 0.105 um and every pSD edge 0.09 um inside the top and
       bottom edges, and the rails are 0.30 um wide.
     - The sign-off abutment check, which CI runs on skb_inv_1,
       skb_nand2_1, skb_biastap, skb_endcap and skb_fill_1 in every flip,
       in rows that share rails.
     - Covered in CI.
   * - 2
     - The decks were to run on the sign-off command's abutment array. Its
       first row is not flipped and its rows have no endcaps, so the ring
       rule rightly reports an open p-well and every landing fails.
     - serious
     - The decks run on an abutment array that the project lays out under
       the floorplan rule, with the first row flipped, an even number of
       rows and endcaps at both row ends (section Rules).
     - ``make decks-array`` in CI: tie, ring and leak on the project's
       array, which must exit 0. The cases ``two_rows``, ``four_rows`` and
       ``six_rows`` of ``tests/cases/clean.py`` do the same on arrays of
       other shapes.
     - Covered in CI. The array also passes the sign-off DRC and LVS as a
       block.
   * - 3
     - Written with ``clocked_on : "CLK"`` and ``clocked_on_also : "!CLK"``,
       the dual-edge flip-flop reads as a master-slave flip-flop. When D
       rises while CLK is high, the cell shows Q = 1 after the falling edge
       where the Liberty function gives 0. OpenSTA and Yosys accept such a
       file without a warning.
     - moderate
     - The function is a ``statetable`` on CLK and D with rising and
       falling edge rows, and the arcs are ``rising_edge`` and
       ``falling_edge``. Before our own check is written, a probe finds out
       what the sign-off command reads and simulates (section Dual-edge
       conditional pre-charge flip-flop).
     - ``signoff run --only logic,liberty,arcs`` on skb_decpff_1, with the
       flip-flop.
     - Probed on the schematic with a Liberty written as text, not by a
       characteriser (``tests/cases/decpff_liberty``). The command reads the statetable
       and simulates falling-edge capture, both clock-to-Q arcs, set-up and
       hold on both edges and pulse width given as a timing group. It does
       not notice missing falling-edge constraints (``doc/decpff.md``,
       section Liberty form). Our own constraint check is not written yet.
   * - 4
     - ``tapcell -distance D`` places a tap every D in the top and bottom
       rows but only every 2D, staggered, in the inner rows. With D = 20 an
       inner cell can be 39 um from the nearest tap of its own row.
     - moderate
     - The tap policy is stated per band of two rows, so the two rows of a
       band hold a tap every D between them. D was 10 um at first and is now
       23 um, set by the widest row cell (row 22 and review row L1), which
       leaves the middle of a gap about 11.3 um from a tap along the row.
       The array and the routed block report their worst distance from an
       Activ to a tie of its well.
     - The kit's LU.a and LU.b in the sign-off DRC of the array and the
       routed block, and their tie-distance figures.
     - The array passes the sign-off DRC, and its worst tie distance is
       11.58 um. The block is not built yet.
   * - 5
     - A set-up of -40 ps made "30 % shorter" by scaling becomes -28 ps,
       which moves the data earlier, so a correct value is reported as
       wrong. A hold of 3 ps gives a step of 0.9 ps, finer than the time
       step of the simulation.
     - moderate
     - The constraint check moves the value toward failure, for set-up by
       making the data later, by the larger of 30 % of its magnitude and a
       floor of at least 2 ps. Negative set-up times are expected, because
       "Conditional Pre-Charge Techniques for Power-Efficient Dual-Edge
       Clocking" reports them for this flip-flop (section 5, table 1).
     - Tests of the constraint check with a negative set-up, a hold near
       zero and unequal values on the two edges in both orders.
     - Not built yet. The flip-flop as sized has positive set-up times (its
       D delay adds about 70 ps at tt), so the negative case will come from
       a test input.
   * - 6
     - The central cells hold no buffer, and OpenROAD's ``repair_design``
       and clock tree synthesis stop without one (RSZ-0022, RSZ-0110).
       OpenROAD-flow-scripts then cannot route the first block, and no
       later cell may be drawn before it routes.
     - serious
     - The block is placed and routed by an OpenROAD script of the
       project's own, with no repair step and no clock tree. The clock is
       routed from its pin as an ordinary net (section Routed block).
     - The routed block in CI and the routed-block check of the sign-off
       run.
     - ``block/flow.tcl`` places and routes shiftreg8 in every CI run with
       no repair step and no clock tree, and the sign-off run's routed check
       passes on it (``doc/block.md``).
   * - 7
     - pdngen removes VPW and VNW straps as floating (PDN-0200, PDN-0213),
       because it drops no vias onto cell pins. The VPW of each band is then
       joined only through its own taps and no bias net reaches a block pin.
       The tie rule does not notice.
     - serious
     - The block draws Metal1 stripes on the bias tracks of every row and
       joins them with vertical straps to one block pin for VPW and one for
       VNW. On a block the tie rule requires each bias net to reach its pin
       (sections Rules and Routed block).
     - A case with the straps removed, which must fail, and the planted
       fault of the same name.
     - The tie rule asks for a top-level pin where the library file sets
       ``bias_pins``, and the case ``band_without_top_pin`` of
       ``tests/cases/tie.py`` gives one finding for the band whose
       top-level VPW labels are removed. On the routed block, tie finds
       nothing, and the fault ``block_straps_removed``, which leaves the
       VPW and VNW straps out of the flow, is caught by tie with three
       findings, one for each well.
   * - 8
     - The decks are expected to find things on sg13g2_stdcell, so CI
       accepts a non-zero exit there, and a time-out or a wrong LEF path
       would pass with an empty report. On skbias an empty GDS or a LEF
       without pins leaves nothing to judge and would exit 0.
     - serious
     - The driver exits 0 when clean, 1 on findings and 2 when a rule could
       not run. Each library file states what must be found (isolated
       wells, input pins, bias pins), and nothing to judge there gives 2.
       CI accepts 0 on skbias and 0 or 1 on the kit's library (section
       Rules).
     - Cases with an empty GDS, a LEF with no pins and a LEF with no pin
       directions.
     - For tie, ring and leak: the cases ``empty_top_cell`` and ``no_cell``
       and the tests of a missing GDS, a garbled library file, the kit
       nokit, an unknown top cell, KLayout missing, a deck with a Ruby
       error, a time-out, a misread nBuLay layer and a garbled count file
       in ``tests/test_check.py``, each of which must give exit 2. The
       library files state ``isolated_wells`` and ``bias_pins``. The LEF
       cases come with the access and lefpin decks, which are not built
       yet.
   * - 9
     - At 125 C on the ss models, 0.4 V of forward body bias gives 6.4 nA of
       junction current in a 1 um NMOS against 176 pA of channel
       off-current. That is 36 times the leakage, and a measurement on VDD
       alone never sees it.
     - serious
     - The forward limit is taken at 125 C, where the well current reaches
       the off-current (near 0.27 V). Leakage is measured on VPW and VNW as
       well, and a specification row bounds the well current (section
       Characterisation).
     - The bias study benches at ss, with the well-current row.
     - Not built yet.
   * - 10
     - A short clock phase cuts the following window even when set-up is
       met, and nothing checks pulse width. At ss with VPW at -0.5 V the
       NMOS stack slows by about 20 % and the window's inverters by about
       half as much, so the window margin falls by about 10 % with nothing
       to bound it.
     - moderate
     - ``min_pulse_width`` is given for the high and the low phase, in
       Liberty and in the constraint check. The window margin is a
       specification row at ss at the worst bias (section Dual-edge
       conditional pre-charge flip-flop).
     - The constraint check and the window-margin row.
     - The row decpff_capture_margin passes on the schematic: 13.8 ps at
       ss, least at the falling edge with the PMOS reverse biased by
       0.4 V (bench decpff_window). Pulse width waits for the constraint
       check, and the extracted netlist for the layout.
   * - 11
     - In the first budget the steps added up to 43 min on 8 cores. With
       characterisation on 2 cores the same steps take at least 67 min,
       which is over the limit of 60 min.
     - serious
     - The budget is kept in run counts, with a 2-core column that must
       close at 60 min. A step that outgrows its line is cut by count
       (section Budgets).
     - The measured CI step times, which the budget note records beside
       the estimates together with the run and its core count.
     - Measured for build, extraction and sign-off. Characterisation, the
       block and the decks are not built yet.
   * - 12
     - Searching t_D at every point of the bias sweep costs about 2,900
       simulations on a 3 by 3 grid at two corners (17 min on 8 cores). A
       5 by 5 grid goes over 60 min even on 8 cores.
     - moderate
     - The sweep measures gate delays and clock-to-Q at a fixed set-up, and
       t_D is searched only at zero bias and at the two ends of the range.
       Every bench states its run count (sections Characterisation and
       Budgets).
     - The bench run counts in the budget table.
     - Not built yet.
   * - 13
     - The transparency window of skb_decpff_1 is sized only from below, so
       that it still captures at ss under reverse bias. In shiftreg8 each Q
       drives the next D directly, and at zero or forward bias a wide
       window can let a bit move two stages on one edge. Even so, DRC, LVS
       and a correct Liberty hold value all pass. The block script
       has no hold check, the clock is an ordinary net and there is no fast
       corner.
     - serious
     - For the flip-flop and the block, the least clock-to-Q less the hold
       time must exceed the clock skew of the block on both edges, over the
       bias range and at a fast corner. The extracted shiftreg8 is
       simulated to show that it shifts correctly.
     - A specification row and a shift bench on the block, when built.
     - The row decpff_race_margin passes on the schematic: 32.9, 37.9 and
       23.5 ps at tt, ss and ff, with Q driving the next stage's D input
       (bench decpff_race). Without a delay on D
       the margin was near -20 ps however the stacks were sized, so the cell
       now carries two inverters on D (``doc/decpff.md``). Pending for the
       extracted netlist and the block's shift bench.
   * - 14
     - The locked specification holds only the path-balance row. The
       capture margin at ss at the worst body bias and the well current at
       the hot corner, which the plan calls specification rows, therefore
       gate nothing. A flip-flop that loses its bit at ss under full
       reverse bias, or a bias range whose forward end draws too much well
       current, could still end in SIGNOFF PASS.
     - serious
     - Both rows are now in the locked specification: the capture margin
       at ss, the least over both clock edges, both data values and the
       whole bias range, at least 10 ps, and the well current at the
       forward end at ss at most the off-current of the cell. The
       project's own copies of the two rows were dropped.
     - The two rows in the sign-off run, fed by the bias study and the
       flip-flop benches.
     - The capture margin passes on the schematic (row 10). The well
       current waits for the bias study.
   * - 15
     - The constraint check asks only whether the cell captures. Late data
       inside the window pushes Q out, so the check can accept a set-up at
       which clock-to-Q has grown well past its Liberty value, and it can
       refuse a sound one.
     - moderate
     - For the characteriser and the check, a capture is a correct Q with a
       clock-to-Q no more than a stated percentage above its value with
       early data. A larger push-out counts as a failure.
     - The constraint check and its tests, when built.
     - The flip-flop benches use this rule for capture, hold and the stated
       set-up times (``benches/flop.py``, tested in ``tests/test_flop.py``).
       The constraint check itself is not built yet, pending as
       ``todo:check:constraint_pushout``.
   * - 16
     - A p-well shorted to the substrate through a gap in nBuLay passes the
       decks. If nBuLay is removed under a run of fill cells and still
       reaches 1.24 um around every NMOS Activ, the ring rule sees a region
       enclosed by NWell and the tie rule sees the well reach VPW. The leak
       rule sees no rail label, because no skbias cell ties the substrate
       to VSS.
     - serious
     - The ring rule requires nBuLay under the whole enclosed p-well,
       overlapping the surrounding NWell with no gap. The leak rule treats
       the substrate as a rail even when it carries no label.
     - The cases ``nbulay_gap_open``, ``nbulay_gap_open_inner_row`` and
       ``nbulay_gap_closed`` of ``tests/cases/ring.py``: five fill cells
       without nBuLay leave a gap of 0.28 um that ring and leak must each
       report once, four leave none.
     - Covered in CI. The ring finding's uncovered area is compared with a
       hand calculation (0.388 um2) in the same test.
   * - 17
     - The well-current row took the off-current loosely. At ss and 125 C,
       with 0.27 V of forward bias on both wells, an inverter with A = 0
       draws 1,068 pA into the wells against 123 pA of off-current at zero
       bias, and a nand2 with both inputs low draws 2,104 pA against 41 pA.
       Taken at the same bias instead, the off-current includes the VNW
       current on both sides and the ratio never reaches 1.
     - serious
     - The ratio uses each input state's channel off-current at zero bias,
       and the largest over the cells and states. The forward end of the
       range follows from it, near 0.14 V for the inverter and below
       0.10 V for the nand2 at ss.
     - The well_current row in the bias study.
     - Not built yet. The flip-flop benches keep their forward end at
       0.05 V until the study sets it.
   * - 18
     - The capture margin watched S_N. With D = 0, S_N rises through Mp7
       outside the window, so the margin measures how early the data came
       and never sees the window-gated pull-down of Q. With D = 1, a Q that
       is still low when the window closes lets S_N be pulled high again,
       and the bit is lost at a margin of zero.
     - serious
     - The margin runs from Q crossing half the supply to the window
       closing, with D at its stated set-up time.
     - The decpff_capture_margin row.
     - Bench decpff_window measures it that way. Its second opinion, a
       plain deck with ``.meas``, gives 48.4 ps where the bench gives
       48.5 ps for one case at ss.
   * - 19
     - The third corner was budgeted by table points, not transients. Each
       constraint point is a search of about ten transients, so 1,500
       points make some 18,000 transients, about 100 core-minutes at 0.33 s
       each (dfrbpq_1, ss, 10 ps step), far past the 2-core line.
     - serious
     - Constraint tables are 3 by 3, searches have eight steps, every bench
       is counted in transients, and the 2-core column closes at 57 min.
     - The measured CI times in the budget note.
     - The flip-flop benches state their transient counts
       (``doc/decpff.md``). Characterisation is not built yet.
   * - 20
     - The block's shift simulation ran at tt and ss only, but the race
       margin in ps is smallest at ff, where the wire skew and the
       unbuffered clock's edge do not shrink.
     - moderate
     - The extracted block is simulated at tt, ss and ff.
     - The block's shift bench.
     - Not built yet, pending as ``todo:bench:shiftreg8_shift``. On the
       schematic the race margin is least at ff (23.5 ps), as the review
       expected.
   * - 21
     - The push-out bound applied to the t_D search as well. For dfrbpq_1
       at tt the D-to-Q minimum lies where clock-to-Q is 13 % above its
       early-data value, so a bounded search reports another set-up than
       the paper's definition.
     - moderate
     - The t_D search asks only for a correct Q and reports the push-out at
       its optimum. The 10 % bound is for constraints.
     - The t_D search of bench decpff_paths and its second opinion.
     - The t_D search follows it. It gives sg13g2_dfrbpq_1 its D-to-Q
       minimum at a push-out of 11.9 % at tt, close to the 13 % of the
       review, and skb_decpff_1 t_D of 288.5 ps at tt, where a plain deck at
       the found set-ups gives 289.2 ps (schematic of commit 277210d, when
       the search was a bench of its own).
   * - 22
     - With ``tapcell -distance 23`` the first tap of a row stands 22.08 um
       past the row start (22.56 um in inner rows), and the endcap had no
       tie. A row of endcap, skb_decpff_1 and a tap 22.08 um in gave LU.a on
       the flip-flop's P+ Activ, 21.06 um from its nearest N+ tie, and an
       inverter against the endcap gave LU.a and LU.b at 20.2 um. The
       abutment array, which lays cells up to the tap distance before its
       first tap, fails the same way once the distance is 23.
     - serious
     - Every row end is tied. skb_endcap grows from 2 to 3 sites and holds a
       P+ tie to VPW beside its wall and an N+ tie to VNW in its NWell, so
       tapcell places the ties with the endcaps. The worst distance from an
       Activ to a tie of its well, row ends included, is reported for the
       array by ``python -m skbias.ties``, and the kit's DRC judges LU.a and
       LU.b (template notes, section Taps and endcaps).
     - The abutment array, whose bottom row starts with skb_decpff_1 and
       next row with skb_inv_1 against the endcap, each with its first tap
       22.56 um away. The sign-off run's drc check runs the kit's deck on
       it, and ``make decks-array`` reports its tie distances.
     - The sign-off drc check passes on the array and the routed block
       with LU.a and LU.b. The worst tie distance is 11.58 um on the array
       and 11.26 um on the block.
   * - 23
     - The block was to be extracted like the abutment array, with
       capacitance only. Every CLK gate then hangs on one node, the
       simulated skew is 0 ps whatever the routing, and "skew below the
       race margin" cannot fail. Each flip-flop would also see the source's
       ideal 30 ps edge, although the net carries about 185 fF.
     - serious
     - The block is also a cell of the sign-off configuration with
       ``parasitics = "rc"``. The shift bench drives CLK through the kit's
       sg13g2_buf_8, refuses a netlist whose CLK net holds no resistor, and
       checks its skew against a first-moment (Elmore) estimate of the
       extracted clock net.
     - ``benches/shift.py`` in the sign-off run, with its refusal tested in
       ``tests/test_shift.py`` and the estimate in ``skbias/rcnet.py`` and
       ``tests/test_rcnet.py``.
     - Skew 6.41, 6.12 and 6.88 ps at tt, ss and ff against Elmore 6.25,
       6.18 and 6.39 ps, under race margins of 51.2, 39.2 and 35.1 ps, with
       no shift error at any corner or bias point (``doc/block.md``).
   * - 24
     - The characterisation line of the budget counted one flip-flop. The
       library has three, two dual-edge and one single-edge, which come to
       about 4,500 transients of 1 s. With the gates that is 39 min on two
       cores rather than 17, and the 2-core total comes near 72 min. The
       bias study and the comparisons with the kit had no line at all.
     - serious
     - Every flip-flop is counted: 1,200 transients for each dual-edge one
       and 600 for the single-edge one, with constraints searched in five
       steps from the neighbouring point. The bias study has a line of its
       own, and the kit's figures are constants taken once. The 2-core
       column adds up to 47 min, and every change that adds runs measures CI
       held to two cores. For the benches that exist, every transient runs
       at a 10 ps step limit and ends once its outcome is fixed, and the
       path delays and t_D share one set of curves.
     - ``.ci/run`` on a clean clone held to two cores, recorded in the
       budget note.
     - The flip-flop benches now run 926 transients in CI, where they ran
       some 1,400 at a 1 ps step, and the transients of one circuit share an
       ngspice process. ``.ci/run`` held to two cores is recorded in the
       budget note, with the routed block and its shift bench.
       Characterisation and the bias study are not built yet.
   * - 25
     - A pool per bench cannot hold the cores when the sign-off run starts
       each bench once per corner, side by side. Thirteen bench runs, each
       with a pool of one process per core, put up to 64 ngspice processes
       on 8 cores.
     - minor
     - One limit on running ngspice processes, held across every process
       of the machine.
     - A test that starts two runners together and counts their ngspice
       processes.
     - ``skbias/ngspice.py`` takes a slot, one of a set of lock files with
       one for each core, before it starts ngspice, and every runner draws
       from the same set. ``test_two_runners_share_one_limit`` starts two
       runner processes of four workers each on two slots, with a stand-in
       for ngspice that logs its start and end, and finds at most two runs
       at once.

Two points that look like faults are not, as the first review found. The
two balanced paths of the flip-flop move apart by only about 3 % from tt to
ss. Magic ties the body of a tapless cell to a VPW tap a few micrometres
away inside the same p-well, which is what the skbias architecture expects.

Review of the flip-flop schematic
---------------------------------

The schematic of skb_decpff_1 departs from a plain reading of the paper in
two places: two inverters delay D, and the window devices of the Q reset
stack sit next to Q with Mn10 at the bottom (``doc/decpff.md``). One
reviewer looked for failing cases that these changes bring, with the plan,
the paper, ``doc/decpff.md``, the schematic and ``benches/flop.py``, and
simulated each case with the project's benches or small decks of their own.
Every row below was simulated.

.. list-table:: Failing cases in the flip-flop schematic
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - \#
     - Case
     - Severity
     - Fix
     - Status
   * - F1
     - The race bench took clock-to-Q into its load of four skb_inv_1, but
       in a shift register Q drives one D input. Two cells in a chain at ff
       with forward bias dropped a bit at 22 ps of clock skew, while the
       bench reported a margin of 28.4 ps.
     - serious
     - The race bench now takes clock-to-Q and hold into one D input of
       the next stage.
     - Fixed. The margin now reads 23.5 ps at ff, against the 21 ps of
       skew that the reviewer's chain still passed.
   * - F2
     - With Q = 1, a D pulse to 0 that returns at the stated set-up leaves
       S_N part way down at the edge, because it can fall back only
       through Mn1 and Mn9 (0.15 um). At ss with reverse bias Q dips to
       0.84 V at 350 ps of set-up and the bit is lost at 100 ps. No bench
       tries this arc.
     - moderate
     - Widen Mn9 (0.6 um gave a dip to 0.94 V at the falling edge), or
       state a set-up that covers the arc.
     - Open, listed as ``todo:case:decpff_d_pulse_q_high``.
   * - F3
     - The new stack order adds its own charge sharing: with S_N low long
       before the edge, the same pulse still dips Q to 0.96 V (1.08 V with
       the paper's order), and Q moves 49 to 60 mV where it must hold at
       ss, against 36 to 40 mV.
     - minor
     - Compare both orders under that stimulus before the layout.
     - Open, with F2.
   * - F4
     - The stack order slows the D-falling path by about 20 ps at tt (237
       against 218 ps least D-to-Q), while it shortens the falling-edge
       clock-to-Q with early data (74 against 83 ps), which helps the
       race.
     - moderate
     - State the trade.
     - Stated in ``doc/decpff.md``.
   * - F5
     - A 250 ps D pulse across the edge leaves Q near mid-rail for hundreds
       of ps at ss, with only the keeper to resolve it. This violates
       set-up and hold, so it is expected.
     - minor
     - The cell is not meant for synchronisers.
     - Noted in ``doc/decpff.md``.
   * - F6
     - The race bench swept three of the five bias points. At ff the
       nmos_reverse point was within one hold step of the worst.
     - minor
     - Sweep all five.
     - Fixed.

The reviewer found sound: the path balance at ss with reverse bias (2.45 %),
the keeper over a 50 ns phase at ss, 125 C and forward bias (Q moves at most
25 mV), two-stage chains with 20 ps of skew at the sf and fs corners, and an
eight-stage chain that shifts with no error at ss with reverse bias and at ff
with forward bias and 15 ps of skew per stage.

Review of the template as drawn
-------------------------------

One reviewer compared the template as drawn with the plan's library template
and its rules, and looked for a concrete failing case in each of the six
places where they differ. The reviewer read the plan, its first review,
``doc/template.md``, ``doc/stick.md``, ``template/skbias.toml`` and the stick
compiler. The cells were compiled from their stick files, together with a
test cell of 12 sites and ten gates that is not part of the library. Two
arrays were laid out with KLayout's Python module and run through the kit's
DRC without the density rules. Array A has four rows that end in endcaps at
the same x, the inverter, the nand2 and the test cell beside a tap in both
orientations, and taps under and beside PMOS cells across the shared VDD
rail. Array B holds four small blocks: endcaps back to back, rows that
share a rail but end at different x, rows with unfilled gaps, and mirrored
endcaps. A short script counted the
NWell holes over nBuLay in both arrays, with the kit's LVS definition of an
isolated p-well, and listed the NMOS Activ and the P+ taps in each. The
arrays were built from the cells before their pins were moved to the Metal2
tracks, which changed Metal1 only. Where a row says that a case was worked
out or reasoned, nothing was run for it.

.. list-table:: Failing cases in the template as drawn
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - \#
     - Case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - PMOS pSD that runs to the VDD edge touches the pSD of the row above
       only at a corner wherever a cell without PMOS pSD (a fill, a tap or
       an endcap) ends in one row at the same x where another one starts
       in the other row. KLayout merges the two into one shape with a neck
       of zero width, which gives pSD.a and pSD.b. Array A showed this at
       five places along its shared VDD rail, three of them not planned,
       so a routed block with fill cells and staggered taps will almost
       surely have it. The sign-off abutment check does not place this
       case.
     - serious
     - Keep every pSD edge 0.155 um (half of pSD.b) inside the VDD edge, so
       that two rows leave 0.31 um between them in every position, corners
       included. The PMOS rail contact then moves 0.065 um down and the
       top of the PMOS strip to 4.155 um. Worked out for the inverter, this
       keeps two PMOS contacts, gate contacts on tracks 4 to 6 and NW.c.
       Another fix is pSD along the whole VDD edge in every cell, with the
       tap's pSD kept 0.03 um (pSD.d1) above its N+ tap. Either needs a
       change in ``skbias/stick/compile.py`` and a separate VDD keep-out in
       ``template/skbias.toml``.
     - The kit's DRC on array A. The abutment array is to gain rows that
       share a VDD rail where a fill or a tap ends in one row exactly where
       one starts in the other.
   * - R2
     - The PMOS pSD at the VDD edge was checked against N+ Activ and for
       notches. The only N+ Activ in a PMOS half is the tap's VNW tap,
       which lies 0.69 um from the VDD edge and 0.18 um inside its cell
       sides, against 0.03 um for pSD.d1. No cell without pSD is narrower
       than one site, and 0.48 um is more than pSD.b, so a gap in the pSD
       of one row forms no notch.
     - not a fault
     - None is needed.
     - The kit's DRC on array A, with taps under, over and beside PMOS
       cells, gave no pSD.d, pSD.d1 or notch finding apart from R1.
   * - R3
     - The tap's pSD reaches its cell sides, so a neighbour's N+ Activ at
       the 0.18 um side keep-out meets it at exactly pSD.d. The compiler
       centres the columns, and a row of 21 columns (ten gates, as in the
       test cell) is the shortest that puts the NMOS Activ exactly on
       0.18 um. The nearest NMOS gate
       is then 0.52 um from the cell side, against 0.30 um for pSD.j.
     - not a fault
     - The rule holds with no margin. ``check()`` in
       ``skbias/template.py`` holds the side keep-out to pSD.c only. It
       should hold it to pSD.d as well, since the tap relies on that. The
       two values are equal in this kit, so nothing fails today.
     - The kit's DRC on array A, with the test cell on both sides of a tap
       in both orientations and two taps side by side, gave no pSD finding.
   * - R4
     - At a row end the endcap's NWell covers the 0.70 um overhang of the
       last cell, and a mirrored endcap is the same shape, because the wall
       is centred. At the block edge the NWell reaches 0.70 um and nBuLay
       1.06 um past the outermost site, outside the LEF size of every cell.
     - minor
     - Inside a block none is needed. The block script should keep the core
       at least 1.06 um from the die edge, and whatever sits beside a block
       must keep NBL.c to NBL.f and NW.b1 from these shapes. This part was
       reasoned only.
     - The kit's DRC on array A and on the mirrored endcaps of array B gave
       no NWell or nBuLay finding.
   * - R5
     - Two rows that share a VSS rail but end at different x leave their
       endcap walls offset. In array B an offset of one site gave NW.a and
       nmosi.d where the walls meet, two sites gave NW.b and an open ring,
       and three sites brought one row's wall within NW.d of the other
       row's N+ Activ. With the ring open, no NMOS of the band lies in an
       isolated p-well by the kit's LVS definition.
     - minor
     - The planned blocks have a rectangular core, so their rows end
       together. The floorplan rule should still say that both rows of a
       band end at the same x and that a blockage covers whole bands.
     - The kit's DRC and the hole count on array B. The ring rule is to
       get a case with offset rows.
   * - R6
     - With endcaps at the same x in both rows of a band, the wall of one
       row meets the wall of the other at the VSS rail, and the band is a
       single NWell hole over nBuLay.
     - not a fault
     - None is needed.
     - The hole count on arrays A and B. Each band came out as one hole
       that holds all of its NMOS Activ and its taps, with mirrored
       endcaps too.
   * - R7
     - Outside the wall, the endcap's 0.31 um strip and its nBuLay overhang
       form a p region over nBuLay that the ring does not enclose. It is
       1.37 um wide in the p-well halves and 0.36 um wide in the NWell
       halves, and it runs the full height of both block sides. The kit
       sees it as substrate and nothing is in it, so the silicon is not at
       risk. The ring rule as the plan words it ("every p-well region that
       overlaps nBuLay is enclosed by NWell") will report it on every
       block.
     - moderate
     - Either the ring rule judges only p regions over nBuLay that hold
       Activ, as the kit's nmosi rules do, or the endcap is redrawn. The
       redrawn endcap would be one-sided (or come as a left and a right
       cell), with NWell from its wall across the outer side, and with no
       nBuLay of its own beyond the NWell. The last cell's nBuLay then ends
       0.38 um inside the endcap, under its NWell. This also removes R8.
       The change belongs in the ``wall`` code of
       ``skbias/stick/compile.py``.
     - The hole count on array A showed the strip. The ring rule's cases
       are still to be written.
   * - R8
     - Two endcaps back to back keep NW.b between their walls, and the
       kit's DRC is clean. The 0.62 um of p-well between the walls is
       closed by NWell above and below, so it becomes an isolated p-well
       of its own with no tap. It is floating, and the planned tie rule
       will report it as untied.
     - moderate
     - The one-sided endcap of R7 puts NWell on both outer sides, so that
       two endcaps back to back merge their NWell and leave no hole.
       Otherwise the tie rule must let an isolated p-well without Activ go
       untied.
     - The hole count on array B found the hole, 0.62 by 5.04 um in each
       band, with no tap.
   * - R9
     - A row gap left unfilled opens the well structure. In array B a gap
       of three or four sites gave NW.b between the NWell overhangs, and
       five sites split nBuLay (NBL.c, NBL.d, NW.b1) and opened the ring.
     - not a fault
     - The block script fills every gap before the GDS is streamed, and a
       missed fill shows up in the kit's DRC.
     - The kit's DRC on array B.
   * - R10
     - The bias lines are 0.22 um wide, which takes a Via1 with 0.015 um
       of side enclosure. The NMOS drain bars sit exactly M1.b from the VPW
       line. A wider Metal1 stripe drawn by the block on a bias track would
       therefore break M1.b, and above 0.30 um M1.e as well. This was
       worked out from the inverter's geometry.
     - minor
     - None is needed in the cells. The block script should draw its bias
       stripes exactly 0.22 um wide, as in its probe.
     - The kit's DRC on the routed block, when built.
   * - R11
     - The pins were first drawn as vertical stripes on the columns. The
       columns lie 0.255 um apart and are centred in the cell, so for the
       inverter and the nand2 no input pin held a Via1 landing on a Metal2
       track (0.24 um plus whole 0.48 um pitches), nor did the inverter's
       output. The access rule would have found no access point on them. In the current cells each pin
       runs along a signal track to the nearest Metal2 track, and each
       signal pin now holds one landing in both orientations, as worked out
       from the LEF.
     - serious
     - Fixed in the current cells. Until the access rule exists, the stick
       compiler could refuse a pin that holds no landing on a Metal2 track,
       since nothing checks that now.
     - The access rule and the planted fault with a shrunk pin, both still
       pending.
   * - R12
     - With the inverter's strips, a gate contact fits on tracks 4 to 6,
       and a Metal1 wire can cross a contacted column only on tracks 4 to 7,
       because track 3 runs into the NMOS contact bars and tracks 8 and 9
       into the PMOS ones. A gate contact's Metal1 is 0.095 um from Metal1
       on the next column, so it cannot sit beside a column whose wire
       passes that track. Split NMOS and PMOS gates in one column need
       tracks 4 and 6 to keep Gat.b. Every pin also takes a stretch of one
       of these tracks to reach a Metal2 track. One width applies to a
       whole row, so the flip-flop can be sized only by fingers. Wider
       strips leave fewer tracks, down to track 6 alone near the widest
       strips the wells allow (an NMOS of 1.475 um and a PMOS of 1.39 um). These
       counts come from the compiler's own strip placement. That a flip-flop
       of about thirty transistors and some ten internal nets does not fit
       is reasoned only, since it was not drawn.
     - moderate
     - Before more cells are drawn, the stick of skb_decpff_1 should be
       laid out at least as far as its columns and a track for every net.
       If it does not fit, the format should gain Metal2 inside the cell,
       on the Metal2 tracks, and widths per strip. Only four cells would
       need redrawing today.
     - The sign-off DRC and LVS of skb_decpff_1, when drawn.

What was done about these cases
-------------------------------

R1 was fixed with the second of the two fixes. Every cell now carries pSD along
its whole VDD edge, so the band runs unbroken along each row and merges with the
mirrored row's. A cell with no PMOS starts its band pSD.d1 above the N+ tap
under the VNW line, and its band is 0.66 um tall. The first fix does not fit,
because a PMOS rail contact 0.065 um lower puts its Metal1 tab 0.115 um from the
VNW line, under M1.b. The project's abutment array (``skbias/array.py``) now
stands in the sign-off run as a block of its own, judged by the kit's DRC and by
LVS. Its four rows meet across each shared rail at many offsets. Built from the
cells as they were before the fix, it gave 12 pSD.a and 12 pSD.b markers at the
shared VDD rail, and built from the current cells it is clean.

R7 and R8 were fixed with a one-sided endcap of two sites. Its NWell runs from
0.70 um past its outer side to 0.31 um short of its inner side, and its own
nBuLay stops at its outer side, so no p region over nBuLay is left outside the
ring. Two endcaps back to back with their outer sides together merge their
NWell. Back to back with their inner sides together they still leave 0.62 um of
untied p-well, which no block places.

R3 was followed up: the template check now holds the side keep-out to pSD.d as
well as pSD.c. R11 was fixed while the review ran, and the stick tests now
require every signal pin of the inverter and the nand2 to hold a Via1 landing on
a Metal2 track. The array pads every row with fill cells to one length before
its right endcap, which is the floorplan rule of R5. R4, R5, R9 and R10 are
carried to the routed block, and R12 to the flip-flop, whose stick is to be laid
out first.

Review of the flip-flop layout
------------------------------

One reviewer looked for failing cases in the layout of skb_decpff_1 and in
the changes that made it possible: the new stick statements, the Metal2 and
Via1 obstructions in the LEF, the one-sided pin-track rule and the resized
schematic. The reviewer read the plan, ``doc/stick.md``, ``doc/decpff.md``,
``doc/template.md``, the stick file, the LEF, the schematic and its diff,
and the extracted netlist that the last sign-off run left in
``build/signoff/skbias/netlists/skb_decpff_1.spice``. With OpenROAD 26Q2 on
this machine we ran ``tapcell -distance 10`` on four rows, detailed
placement of eight flip-flops, and ``pin_access`` with ``detailed_route``
on eight flip-flops placed at fixed positions without taps. The capture cases of
bench decpff_window were simulated at ss, through the functions of
``benches/flop.py`` but with every case reported instead of stopping at the
first lost bit, on the previous schematic, the new schematic, the extracted
netlist and copies of the last two with single devices set back to their
earlier widths. Where a row says that a case was reasoned, nothing was run
for it.

.. list-table:: Failing cases in the flip-flop layout
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - \#
     - Case
     - Severity
     - Fix or reason for none
     - What was run
   * - L1
     - In OpenROAD, ``-distance 10`` is rounded down to whole sites. Taps
       came out every 9.6 um in the top and bottom rows and every 19.2 um,
       staggered, in the inner rows. With the 0.96 um tap, this leaves at
       most 8.64 um (18 sites) free in a boundary row and 18.24 um (38
       sites) in an inner row, including the spans next to the endcaps.
       The 42-site flip-flop fits in no row, and detailed placement failed
       on all eight instances (DPL-0036). A copy of the LEF with the width
       set to 38 sites placed, and one set to 39 sites did not.
     - serious
     - The cell must shrink to 38 sites or less. Even then it can only go
       in inner rows, so a block needs at least four rows and its top and
       bottom rows hold only gates of 18 sites or less. A wider
       ``-distance`` would break the band-wise 10 um of the tap policy.
       ``doc/template.md`` should give the rounded pitches. The plan then
       set the distance from the widest row cell instead. At
       ``-distance 23`` the first and last rows leave 44 free sites between
       taps and 43 after the endcap, so the cell fits as drawn, and every
       row end is tied (row 22).
     - ``tapcell`` and ``detailed_placement`` on four rows 96 um long, with
       skb_biastap and skb_endcap.
   * - L2
     - D, CLK and Q land on Metal1 track 4 at Metal2 tracks 13, 2 and 41.
       The LEF's Metal2 obstructions cross all three tracks above the
       landing (tracks 6 to 8) and none below it, so every pin can leave
       only toward VSS or through a stacked Via2. We placed eight cells in
       four rows, alternately flipped and at the same x, so that landings
       face each other across the shared rails, with no taps.
       ``pin_access`` left no pin without an access point and gave each of
       the 24 signal pins one preferred point. The router connected the
       chain on Metal2 and Metal3 with an empty DRC report.
     - not a fault
     - None is needed. Each pin has one access point, so nothing is to
       spare if a later change covers a landing.
     - ``pin_access`` and ``detailed_route`` with Metal2 tracks at 0.24 um
       offset and 0.48 um pitch.
   * - L3
     - The new rule is weaker than the plan's access rule in two ways. It
       judges only the cell's own Metal2, while the plan asks that the
       Via1's Metal1 enclosure keeps M1.b from every other net's Metal1.
       The compiler checks no Metal1 around a landing, and the access deck
       that would is not built yet. The free side of the track is also
       checked only up to the cell edge, so the rule says nothing about a
       flipped neighbour across the rail. This was reasoned from
       ``doc/stick.md`` and the compiler. The run in L2 found no case
       where it matters.
     - minor
     - Until the access deck exists, the stick tests should check the
       Metal1 clearance of each landing.
     - Reasoned only.
   * - L4
     - The resized schematic cuts the capture margin at ss from 13.8 ps to
       0.5 ps, against the 10 ps of the locked row decpff_capture_margin.
       It is least at the falling edge with D = 1 and the PMOS reverse
       biased. The falling-edge window closes about 7 ps earlier (269.8
       against 276.7 ps), and clock-to-Q is about 6 ps later. With D = 0,
       Q is still 0.09 to 0.24 V above VSS when the window closes, where
       it was at most 0.04 V before. Setting the keeper back to its old
       widths in a copy brings Q at the close down to 0.05 to 0.17 V, but
       the D = 1 margin falls to -3.8 ps.
     - serious
     - The window and the Q reset stack must be sized again together. The
       row passes no longer even on the schematic.
     - Our driver of the window cases at ss, five bias points, on the old
       and new schematic and on the new one with the old keeper.
   * - L5
     - On the extracted netlist at ss, bench decpff_window stops with "bit
       lost" at its second case (rising edge, D = 0, zero bias). Over all
       20 cases, Q has not come within 10 % of VSS 500 ps after the edge in
       any of the ten D = 0 cases, and it stands at 0.23 to 0.44 V when the
       window closes. Run on to 3 ns, Q settles low in nine of the ten
       cases, but with both wells reverse biased at the falling edge it
       returns to 1.06 V and the bit is lost. With D = 1 at the falling
       edge and the PMOS reverse biased, Q crosses half the supply 13.1 ps
       after the window closes.
     - serious
     - As L4. The extracted reset stack and Q wire must be in the
       sizing, since the schematic alone is not enough to judge this
       margin. Old keeper widths in a copy of the extracted netlist fix
       four of the five rising-edge D = 0 cases and none of the
       falling-edge ones, and
       Mn9 set back to 0.15 um changes Q at the close by 0.03 V or less.
     - Our driver on the extracted netlist, its copy with the old keeper
       and its copy with the old Mn9, at ss, the five bias points, with
       the stated set-up of 350 ps.
   * - L6
     - All four keeper devices are now 0.30 um. ``doc/decpff.md`` chose
       Mpk 0.60 um against Mnk 0.20 um for a high trip point, so that a
       falling Q is not pulled back. The new ratio lowers the trip point
       and makes Mp5 stronger (0.30 against 0.25 um), so a Q that a short
       window leaves part way down is more easily pulled back to 1. The
       keeper copies of L4 and L5 show that it is one cause of L5 among
       others, not the only one.
     - moderate
     - Keep the keeper ratio of the schematic. Narrow devices need no strip
       of their own, since a 0.60 um PMOS fits the keeper strip's width
       mark.
     - Reasoned, with the keeper copies of L4 and L5.
   * - L7
     - While Q is high, Mp2a and Mp2b are off and pre_a and pre_b float.
       Their charge goes onto S_N when Mp1, or Mp3 and Mp4, open outside
       the windows. The stick draws both nodes as uncontacted diffusion
       between two gates, and the extraction gives each 0.02 fF of
       wiring, so the charge is that of a small diffusion. With D = Q = 1
       the nodes are discharged into S_N once and then stay low, which
       keeps the conditional pre-charge of the paper. We found no case in
       which the split changes the value of S_N.
     - not a fault
     - None is needed.
     - Reasoned from the extracted netlist. Bench decpff_precharge was not
       run.
   * - L8
     - Mn9 at 1.15 um is the fix that row F2 proposed, and it goes past the
       0.6 um that gave a dip to 0.94 V. It adds about 1 um of gate to Q,
       which L5 shows has little weight against the other causes. The D
       pulse of F2 was not simulated again, so
       ``todo:case:decpff_d_pulse_q_high`` stays open.
     - minor
     - Run the F2 stimulus on the extracted netlist before closing it.
     - Not run.
   * - L9
     - The Metal2 obstructions run on tracks 3 to 9 and together span x
       from 0.895 to 19.915 um. A vertical Metal2 wire can cross the cell
       only on Metal2 track 0, so 41 of the 42 tracks are closed to
       routing through the cell. The plan joins the block's bias stripes
       with vertical Metal2 or Metal3 straps. A Metal2 strap placed over a
       flip-flop would meet its internal Metal2. We did not test whether
       pdngen avoids standard-cell obstructions, and no sign-off check
       judges this before the block is routed.
     - moderate
     - The block should draw its bias straps on Metal3 or higher, or keep
       the flip-flops out of the strap columns. ``doc/stick.md`` should
       say what the obstructions cost a user.
     - Reasoned from the LEF. pdngen was not run on the flip-flop.
   * - L10
     - The extracted netlist gives CLK 8.6 fF of wiring capacitance (the
       sum of its coupling capacitors, the largest to ck4 and nd), on top
       of the 19.1 fF that ``doc/decpff.md`` measured on the schematic's
       CLK. The D delay's new first stage has about three times the gate
       area of the old one (0.27 against 0.09 um2), so D loads the
       previous stage more.
     - minor
     - The Liberty pin capacitances must come from the extracted netlist.
       The block's clock is an unbuffered net driving eight such inputs,
       so its slew and skew should be reported with these loads.
     - Reasoned from the extracted netlist. No clock or race run used
       these loads.

What we found sound: with the pins on track 4 and the obstructions as drawn,
OpenROAD reaches every pin of the flip-flop, also with flipped neighbours
stacked at the same x, and the router left no violation. The extracted
netlist holds the devices of the schematic, the folded stacks as pairs of
1.15 um fingers and the NAND pull-down as two chains, as LVS reports. The
split pre-charge nodes carry almost no wiring capacitance. The race bench
at ff on the extracted netlist was started but stopped unfinished after
about 17 minutes, so the stacked D delay at ss and ff and the race margin
are not judged here and wait for a full run.

What was done about the layout review
-------------------------------------

The schematic was sized again after L4 and L5, and the layout's strip widths
followed it, with no change to its routing. The windows were lengthened by
weakening inv1 and inv2 (0.30 and 0.45 um) and the NMOS of inv3 and inv4
(0.60 um), the D delay's stack was narrowed (0.30 and 0.45 um), the stacks
were set to 2.0 um (S_N) and 2.4 um (Q), Mp6 and Mp7 to two fingers of
1.39 um and the pre-charge devices to 0.45 um. ``doc/decpff.md`` gives the
figures of the new sizing on the schematic and on the extracted netlist, each
with the run that made it. The keeper was left at 0.30 um (L6), because its
two PMOS share one strip, and the extracted runs decide whether it must change.

L1 stands as a listed miss in ``todo:cell:skb_decpff_1``: the cell must shrink
to 38 sites. L9 is listed as ``todo:case:decpff_metal2_straps``. For L3 the
flip-flop joined the stick test that every pin holds a Via1 landing, and the
Metal1 clearance around a landing waits for the access deck
(``todo:deck:access``). L8 keeps ``todo:case:decpff_d_pulse_q_high`` open, and
L10 goes to the characteriser, which is to take pin capacitance from the
extracted netlist.
