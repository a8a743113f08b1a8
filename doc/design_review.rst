Design review of the skbias architecture
========================================

The skbias architecture was reviewed as a plan, before any design work
began. The reviewers had only the requirements and the plan, and each of
them looked for one kind of fault: ordinary operation, limits with errors
and mode changes, or budgets. They worked concrete cases through the plan
with the kit's rule values and models, and the plan was corrected after the
review. A fault that more than one reviewer found is listed once, as rows 1
to 12. Rows 13 to 16 come from a second reading of the plan and of the
specification, in which nothing was simulated. The parts they touch are not
built yet, so each of them stands in the pending list, and its rule is
stated here for the part that will carry it. Sections named in the table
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
     - The decks on the project's array in CI, added with the decks.
     - Not built yet, in the pending list.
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
     - Not built yet.
   * - 4
     - ``tapcell -distance D`` places a tap every D in the top and bottom
       rows but only every 2D, staggered, in the inner rows. With D = 20 an
       inner cell can be 39 um from the nearest tap of its own row.
     - moderate
     - The tap policy is stated per band of two rows and uses
       ``tapcell -distance 10``. The routed block reports its worst
       band-wise tap distance (section Library template). The template
       already holds a tap distance of 10 um.
     - The kit's LU.b rule in the sign-off DRC of the routed block, and the
       block's tap-distance figure.
     - Not built yet.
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
     - Not built yet.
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
     - Not built yet.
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
     - Not built yet.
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
     - Not built yet.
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
     - Not built yet.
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
     - Not built yet, pending as ``todo:spec:decpff_race_margin`` and
       ``todo:bench:shiftreg8_shift``.
   * - 14
     - The locked specification holds only the path-balance row. The
       capture margin at ss at the worst body bias and the well current at
       the hot corner, which the plan calls specification rows, therefore
       gate nothing. A flip-flop that loses its bit at ss under full
       reverse bias, or a bias range whose forward end draws too much well
       current, could still end in SIGNOFF PASS.
     - serious
     - The project cannot change the locked table, so both rows are
       written into its sign-off configuration. The capture margin at ss is
       the least over both clock edges, both data values and the whole bias
       range, and it must stay above zero. The well current at the forward
       end at ss must not exceed the off-current of the cell.
     - The two rows in the sign-off run, fed by the bias study and the
       flip-flop benches.
     - Rows written. Pending until the bias study and the flip-flop exist.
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
     - Not built yet, pending as ``todo:check:constraint_pushout``.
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
     - A case with a gap in nBuLay, added with the decks.
     - Not built yet, pending as ``todo:case:ring_nbulay_gap``.

Two points that look like faults are not, as the first review found. The
two balanced paths of the flip-flop move apart by only about 3 % from tt to
ss. Magic ties the body of a tapless cell to a VPW tap a few micrometres
away inside the same p-well, which is what the skbias architecture expects.
