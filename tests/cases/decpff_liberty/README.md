# Liberty probe for skb_decpff_1

skb_decpff_1 loads D on both clock edges, so its Liberty needs a statetable with R and F rows, a rising_edge and a falling_edge arc, and set-up, hold and pulse width against both edges. `skb_decpff_1.lib` is written as text in that form, not by a characteriser, with numbers from `characterize.py` (ngspice, tt, 1.2 V, 25 C, schematic netlist). The area is an estimate made before the cell was drawn. `probe.toml` runs the sign-off command's models checks on the file, the schematic and the Verilog model `skb_decpff_1.v`.

This account comes from `signoff run tests/cases/decpff_liberty/probe.toml --only logic,liberty,arcs -v -j 4`, run on 2026-12-20 at 02:09 UTC with spice/skb_decpff_1.spice at sha256 9a5bae0b. Its output is in build/signoff/decpff_liberty/. Liberty (8 items), logic (2) and arcs (28) all passed, and the verdict was SIGNOFF PARTIAL because of `--only`.

## What the command reads

OpenSTA reads the file with no complaint (item `tt/opensta`, and `models/sta.tt.log` prints `CELLS 1`), and Yosys reads it with `read_liberty -lib` (`tt/yosys`). The nwell and pwell pg_pins pass the pin check (`skb_decpff_1/tt/pins`), and the decks tie VNW to 1.2 V and VPW to 0 V. The statetable is taken as the function. The logic check agrees with it over 28 steps (`skb_decpff_1/tt/liberty/Q`), and its stimulus in `logic.sp` holds three falling clock edges that change Q (at 10, 32 and 52 ns).

Four scratch variants of the Liberty and Verilog files (under build/decpff_liberty/variants/, not kept in git), run with `--only liberty` or `--only liberty,logic,arcs`, show where the reading stops. Without the falling_edge group, liberty still passes and only notes "arcs that the library leaves out: skb_decpff_1 (CLK fall to Q rise, CLK fall to Q fall)". Without setup_falling and hold_falling, nothing fails and nothing is noted. The command's source looks for a missing set-up or hold only on pins that an ff or latch group names as data. Pulse widths written as `min_pulse_width_high`/`_low` attributes give the note "entry types that are not simulated: min_pulse_width", so we keep the timing group form. The specify limits of the Verilog model are compared with both edges' tables at once: a negedge set-up of 0.5 ns was reported against "-0.0929 to 0.1186", the span of setup_falling and setup_rising together.

## What it simulates

| Entry | Trials | Result |
| --- | --- | --- |
| CLK to Q delay and slew, both edges and both Q levels | one grid point and one point between entries per table | all 16 within 4.2% |
| setup and hold, both edges, D rising and falling | slews 18.6 ps, load 1 fF | all 8 pass |
| min_pulse_width, high and low | slew 18.6 ps, D held steady | both pass |
| capacitance of CLK and D | charge over swing | both pass |

A constraint passes when the cell works 4.5 to 8 ps beyond the table value and is disturbed 15 to 48 ps short of it (for example `hold/CLK-D/fall`, 105.4 ps, works at 110.7 ps, disturbed at 73.78 ps). The decks (`arcs1-0.sp`) also run each constraint with one slew at 174 ps, which the command's source uses only to catch exchanged axes. Item names do not tell the edges apart, so `delay/CLK-Q~non/fall` and `setup/CLK-D/rise` each appear twice in report.json. The value in the text shows which table it was (for example 53.6 ps is setup_rising and 4.8 ps is setup_falling for D falling).

## What is left to our own check

The arcs check notes "compared only roughly, so a tighter bound is the project's to prove: setup, hold, pulse, capacitance". It also never changes D between the two edges of one clock phase, never compares clock-to-Q with hold, runs only tt with the wells on the rails, and says nothing about the missing power and leakage groups. The race matters here. The rising edge can pull Q low in 40 ps, while hold_rising for D falling is 105 ps and the command found the cell disturbed at 73.8 ps, so two cells back to back on one clock would race whenever Q falls. That is the decpff_race_margin row of the specification.

## Numbers

Set-up and hold are where clock-to-Q first pushes out by 10%, or Q moves 10% of the swing more than with the data edge 2 ns away. Clock-to-Q is taken 4 ns after D last moved, because Q dips by up to a third of the swing when D moves while CLK is steady and the weak keeper takes nanoseconds to restore it. An earlier run with 1 ns failed `delay/CLK-Q~non/fall/between` (table 77.75 ps, ngspice 82.62 ps), and a set-up whose glitch was watched from the clock edge instead of the data edge failed as too much at 88.8 ps. Both were fixed in the script and the tables were simulated again.
