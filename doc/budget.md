# CI budget

CI must finish within 60 minutes on a machine of 8 cores today and possibly 2 later, so we keep the budget in run counts and measure each step on both. The figures below come from two runs of `.ci/run` on a clean clone of commit dd95bfd with an empty HOME: one with all 8 cores, and one held to 2 cores with `taskset -c 0,1`. The step times are the ones `.ci/run` prints. Within the sign-off run the checks run side by side, so their own times overlap and add up to more than the run.

| Step | Runs | Plan, 8 cores | Plan, 2 cores | Measured, 8 cores | Measured, 2 cores |
| --- | --- | --- | --- | --- | --- |
| tool install and venvs | two venvs from PyPI | 3 min | 3 min | 61 s | 60 s |
| stick compile, LEF, netlists | 5 cells, their views and the abutment array | 1 min | 1 min | 15 s | 13 s |
| extraction | one per cell, and the array | 1 min | 1 min | 3 s | 16 s |
| characterisation, 2 corners, 5 by 5 tables | about 3,000 ngspice runs | 6 min | 20 min | not built | not built |
| routed block | one OpenROAD run | 3 min | 5 min | not built | not built |
| decks and their tests | project tests only, 127 of them | 3 min | 5 min | 2.4 s | 2.0 s |
| sign-off run, faults and benches included | whole run, no faults or benches yet | 12 min | 25 min | 19 s | 41 s |
| total | | 29 min | 60 min | 1 min 38 s | 1 min 56 s |

Within the sign-off run the longest checks were the kit's DRC on the six layouts (17 s on 8 cores, 29 s on 2) and the abutment array of the sign-off command (16 s and 39 s). Extraction and LVS each took 3 s on 8 cores and 16 s on 2.

The venvs dominate today. Hdl21 and its IHP device package take most of that minute, and the time does not depend on the core count. Characterisation, the routed block and the decks will take the largest share once they exist, and their lines will be measured in the same way when they are built.
