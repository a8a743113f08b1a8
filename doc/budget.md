# CI budget

CI must finish within 60 minutes on a machine of 8 cores today and possibly 2 later, so we keep the budget in run counts and measure each step on both. The figures below come from two runs of `.ci/run` on clean clones of commit d1918ae with an empty HOME: one with all 8 cores, and one held to 2 cores with `taskset -c 0,1`. The step times are the ones `.ci/run` prints, and the pytest time is the one pytest prints. The deck runs and the sign-off run are printed together by `.ci/run`, and were told apart by the times at which their reports were written. Within the sign-off run the checks run side by side, so their own times overlap and add up to more than the run. The plan columns are the lines of the plan's budget table for the steps that exist.

| Step | Runs | Plan, 8 cores | Plan, 2 cores | Measured, 8 cores | Measured, 2 cores |
| --- | --- | --- | --- | --- | --- |
| tool install and venvs | two venvs from PyPI | 1 min | 1 min | 35 s | 31 s |
| stick compile, LEF, netlists, extraction | 6 cells, their views and the abutment array; extraction of 7 layouts in the sign-off run | 1 min | 2 min | 9 s, extraction 26 s | 8 s, extraction 62 s |
| pytest and the decks | 296 tests, 67 of them for the decks; the decks on the array and on sg13g2_stdcell | 3 min | 4 min | pytest 118 s, decks 26 s | pytest 118 s, decks 27 s |
| flip-flop benches | 926 transients in 173 ngspice processes on 2 cores, at a 10 ps step limit (table below) | 2 min | 5 min | spec check 81 s | spec check 238 s |
| rest of the sign-off run | DRC, LVS, the abutment check, four faults | 4 min | 8 min | 104 s for the whole sign-off run | 270 s for the whole sign-off run |
| total | | 11 min | 20 min | 4 min 52 s | 7 min 34 s |

The 8-core run used 14.4 min of CPU time (user and system) and the 2-core run 11.7 min, against about 134 min for commit e0c569f (section below). On 2 cores the sign-off run is held by its spec check: the benches start first and keep both cores busy, and DRC (49 s), LVS (61 s) and the abutment check (58 s) run beside them. The plan gives characterisation, the bias study, the routed block and its shift bench 27 min of the 2-core column, which with the 7 min 34 s measured here comes to about 35 min.

The tied endcap and the tap distance of 23 um (commit 17fccca) added one step, the tie distances of the abutment array (`python -m skbias.ties` in `make decks-array`), which takes about 14 s on one core. A 2-core run of `.ci/run` on a clean clone of that commit with an empty HOME took 7 min 33 s and 11.6 min of CPU time: venvs 27 s, build 8 s, tests, decks and sign-off 419 s, of which pytest took 116 s (327 passed, 1 xfailed) and the spec check 234 s.

The routed block (commits 4fd5739 to c3a0ce0) added the OpenROAD flow and stream-out, the decks and tie distances on the block, the block's extraction, DRC, LVS and routed check in the sign-off run, one more fault, and the shift bench. A 2-core run of `.ci/run` on a clean clone of c3a0ce0 with an empty HOME took 10 min 32 s and 16.7 min of CPU time: venvs 38 s, build 11 s, tests, decks and sign-off 583 s, of which pytest took 129 s (410 passed, 1 xfailed) and the spec check 352 s. The spec check took 118 s more than at 17fccca, where it held the flip-flop benches only. The block's own steps, each timed alone on two cores, are in `doc/block.md`: 6.6 s for the flow and stream-out, 11.5 s for the decks and tie distances, 3.4 s for the extraction and 130 s for the shift bench.

| Step | Plan, 2 cores | Measured, 2 cores |
| --- | --- | --- |
| routed block, its DRC, LVS and decks | 6 min | flow 6.6 s, decks 11.5 s; the sign-off checks run beside the cells' |
| shift bench | 3 min | 130 s alone, 118 s more spec check in the sign-off run |

A first version of the shift bench ran both ends of the bias range at every corner, nine transients of about 45 s of CPU. In a 2-core run of commit 4586eeb that took the spec check from 234 s to 470 s, over the bench's line, and the whole run to 13 min 1 s. The bench now runs reverse bias at ss and forward bias at ff only, and `--all-bias` runs the other four points outside CI. The shift bench also runs its netlist with KLU, which was 4.5 times faster than the default solver on this netlist.

| Bench | Corners | Transients per corner | Transients |
| --- | --- | --- | --- |
| decpff_paths | tt, ss | 147 at tt, 141 at ss: a 25 ps set-up grid of 21 points and the early point for each edge and data value, then four halving steps | 288 |
| decpff_race | tt, ss, ff | 200: 20 early captures, 2 bracket runs and 7 bisection steps of 20 searches | 600 |
| decpff_window | ss | 20 | 20 |
| decpff_function | tt, ss, ff | 5 | 15 |
| decpff_precharge | tt, ss, ff | 1 | 3 |
| total | | | 926 |

Each bench prints its own count as its last line, with the number of ngspice processes that ran it. A 1.8 ns race transient run on its own costs about 1 s of CPU at the 10 ps limit, and about 0.45 s of that is fixed: reading the models and finding the operating point. The runner (`skbias/ngspice.py`) therefore runs the transients of one circuit in as few ngspice processes as keep its workers busy, altering the sources between runs. On 2 cores that is about five transients a process. With one process a transient, at commit dfe8356, the 8-core run took 21.7 min of CPU time, against 14.4 min here. Capture transients also end once their outcome is fixed (`doc/decpff.md`, section Benches). Every ngspice process takes a slot first, one of a set of lock files with one for each core that the process may use, so the twelve bench runs that the sign-off run starts side by side hold at most as many ngspice processes as there are cores. The next cut, if one is needed, is the race bench, for example three bias points at ff instead of five.

An earlier 2-core run of commit dfe8356, with the 10 ps limit but one ngspice process a transient, took 12 min 28 s, of which the spec check took 471 s.

## Earlier measurements

Before the flip-flop, two runs of `.ci/run` on clean clones of commit 6b9f1cf with an empty HOME, one with all 8 cores and one held to 2 cores, gave the table below. Its plan columns are those of the plan's first budget.

| Step | Runs | Plan, 8 cores | Plan, 2 cores | Measured, 8 cores | Measured, 2 cores |
| --- | --- | --- | --- | --- | --- |
| tool install and venvs | two venvs from PyPI | 3 min | 3 min | 35 s | 36 s |
| stick compile, LEF, netlists | 5 cells, their views and the abutment array | 1 min | 1 min | 10 s | 9 s |
| extraction | one per cell, and the array | 1 min | 1 min | 2 s | 10 s |
| characterisation, 3 corners, 5 by 5 delay and 3 by 3 constraint tables | about 6,000 transients | 5 min | 17 min | not built | not built |
| routed block | one OpenROAD run | 3 min | 5 min | not built | not built |
| decks and their tests | 183 tests, 56 of them for the decks, with 25 cases that run up to three decks each; the decks on the array and on sg13g2_stdcell | 3 min | 5 min | pytest 134 s | pytest 111 s |
| sign-off run, faults and benches included | whole run, three faults, no benches yet | 12 min | 25 min | see below | see below |
| total | | 28 min | 57 min | 3 min 54 s | 3 min 46 s |

The deck runs on the array and on the kit's library and the sign-off run are printed together by `.ci/run`, as 189 s with pytest on 8 cores and 181 s on 2, so they took about 55 s and 70 s. Within the sign-off run the longest checks were the kit's DRC on the six layouts (8 s on 8 cores, 22 s on 2), the abutment array of the sign-off command (9 s and 21 s) and the three planted faults (10 s and 17 s). Each fault rebuilds only what its patch touches and runs one deck on the array.

The deck cases take most of the time now. Each runs KLayout once per rule, about 2.5 s a run, one after another on one core, so their time does not depend on the core count. Characterisation and the routed block will take the largest share once they exist, and their lines will be measured in the same way when they are built.

## With the flip-flop benches

The schematic benches of skb_decpff_1 (`doc/decpff.md`) added the largest step so far. On a clean clone of commit dbfa203 with an empty HOME and 8 cores, `.ci/run` took 12 min 11 s: venvs 32 s, build 11 s, tests, decks and sign-off 689 s, of which pytest took 146 s (218 passed, 1 xfailed). The run used 67 min of CPU time. Within the sign-off run the spec check took 493 s, and its benches hold most of that CPU time: a run of the spec check alone, before the set-up grid was widened to 400 ps and the race bench to five bias points, took 38 min. The benches run side by side, each with a pool of one ngspice process per core, so the kit's DRC (88 s) and the abutment array (182 s) ran ten to twenty times slower than before beside them.

| Bench | Corners | Transients per corner |
| --- | --- | --- |
| decpff_paths | tt | about 240 |
| decpff_timing | tt, ss | about 240 |
| decpff_race | tt, ss, ff | 220, in ten batches |
| decpff_window | ss | 20 |
| decpff_function | tt, ss, ff | 5 |
| decpff_precharge | tt, ss, ff | 1 |

That is about 1,600 transients, mostly of 1.8 ns at a 1 ps step. The run was not repeated on 2 cores. With its 67 min of CPU time spread over two cores, the whole CI would take some 35 min, which still closes, but characterisation is not counted in that yet. The first step to cut by count is the set-up grid of decpff_paths and decpff_timing (51 points for each edge and data value).

## With the flip-flop drawn

Since skb_decpff_1 is drawn, the spec check runs the same benches on the extracted netlist, whose transients are slower than the schematic's. On a clean clone of commit e0c569f with an empty HOME and 8 cores, `.ci/run` took 22 min 11 s: venvs 56 s, build 15 s, tests, decks and sign-off 1,260 s, of which pytest took 164 s (259 passed, 1 xfailed). The run used about 134 min of CPU time (user and system). Within the sign-off run the spec check took 1,007 s, the kit's DRC 202 s, extraction 170 s, LVS 168 s and the abutment check 135 s. The run was not repeated on 2 cores. Spread over two cores, that CPU time would take more than 60 min, so before CI moves to 2 cores the set-up grids of decpff_paths and decpff_timing must be cut by count, as above.
