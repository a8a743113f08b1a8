# skbias

skbias is a small body-biased standard-cell library for IHP SG13G2, and the KLayout decks that check such a library. Every NMOS sits in an isolated p-well over nBuLay, so the NMOS bodies form one bias net (VPW) and the PMOS bodies another (VNW), which a body-bias generator can move away from the rails. The bias range given in `doc/decpff.md` must hold at all times, power-up and power-down included. VNW must never be more than 0.05 V below VDD, nor VPW more than 0.05 V above VSS, so the generator must drive both nets, or they must be held at VDD and VSS, before VDD rises and until it has fallen. The cells share one site, `skbias_site`, 0.48 um wide and 5.04 um tall, with the bias lines on Metal1 two tracks in from each rail.

Each cell is built from two sources in `cells/NAME/`: an Hdl21 schematic (`schematic.py`) and a text stick diagram (`NAME.stick`). The stick compiler in `skbias/stick/` turns the stick diagram into a layout, taking every coordinate from the kit's rule values and from `template/skbias.toml`. The LEF, SPICE and Verilog views under `lef/`, `spice/` and `verilog/` are generated and committed.

| Cell | Function |
| --- | --- |
| skb_inv_1 | Y = !A |
| skb_nand2_1 | Y = !(A & B) |
| skb_biastap | ties the p-well band to VPW and the NWell to VNW |
| skb_endcap | NWell wall that closes the isolated p-well band at a row end, with ties to VPW and VNW |
| skb_fill_1 | rails, bias lines, wells and nBuLay only |

`skbias/array.py` lays the cells out in four rows as a block would place them (first row flipped, endcaps at both ends, every pair of row cells side by side in both orientations, a bias tap at most the template's tap distance of 23 um from the last tie), and the sign-off run judges that array as a block of its own. `python -m skbias.ties` reports how far any Activ of the array lies from a tie of its own well.

Three KLayout decks in `decks/` guard the isolated p-well: tie (every p-well and NWell over nBuLay reaches its bias net through a tap), ring (NWell and nBuLay close every p-well) and leak (no bias net touches a rail or the substrate). They run on the abutment array and the routed block, which must be clean, and on the kit's sg13g2_stdcell:

    python -m skbias.check build/array/skb_array.gds --library decks/libraries/skbias.toml

The command exits 0 when clean, 1 on findings and 2 when a rule could not run. `doc/decks.md` explains the rules and `doc/decks_kit.md` reports the run on the kit's library.

skb_decpff_1, the dual-edge conditional pre-charge flip-flop, is drawn and passes the sign-off DRC, LVS, extraction, LEF and abutment checks. At 42 sites it fits between the taps of a block at the tap distance of 23 um, and its figures after extraction are in `doc/decpff.md`. `benches/flop.py` measures its path balance, capture margin, race margin, function, conditional pre-charge and t_D, and the sign-off run judges the specification rows on the extracted netlist. The benches run ngspice through `skbias/ngspice.py`, which holds every run of the checkout to one ngspice process a core. `doc/decpff.md` describes the circuit, how it was reconstructed from the paper, its layout, and its timing beside the kit's sg13g2_dfrbpq_1.

shiftreg8, in `block/`, is an 8-bit dual-edge shift register of eight skb_decpff_1, placed and routed by OpenROAD with our own script (`make block`). The flow ties every row end with skb_endcap, places bias taps at the tap distance, draws the VPW and VNW stripes on every row with straps over the endcap columns to one pin each, fills the rows with skb_fill_1 and routes the clock as an ordinary net. The sign-off run judges the routed block, the decks run on it, and `benches/shift.py` simulates its RC-extracted netlist at tt, ss and ff over the bias range, with the clock skew beside the flip-flop's race margin. `doc/block.md` has the floorplan and the figures.

The rest of the plan (the other flip-flops, Liberty, the access and lefpin decks and the bias study) is not built yet. Every item of it is listed in `signoff/pending`.

## Use

On a fresh machine, from the repository's root:

    make          # builds the venvs, the layouts and every view, runs the decks, and draws the picture in build/doc
    make test     # runs the tests, the decks and the sign-off run

`make commit-views` copies rebuilt views over the committed ones after a deliberate change. The design notes are in `doc/`: the template numbers in `doc/template.md`, the stick format in `doc/stick.md`, the decks in `doc/decks.md`, the flip-flop in `doc/decpff.md`, the routed block in `doc/block.md`, the review of the plan in `doc/design_review.rst` and the CI budget in `doc/budget.md`.

## Tools

The project needs the tools of a chip-design machine on PATH: KLayout, Magic, Netgen, ngspice, OpenROAD, Icarus Verilog, `make`, Python 3.11, and the IHP SG13G2 kit under `$PDK_ROOT`. `make` installs two venvs from PyPI: `.venv` (KLayout's Python module and pytest) and `.venv-hdl21` (Hdl21 and ihp-hdl21, pinned in `requirements-hdl21.txt`).

The sign-off command `signoff` must be installed as well. `make test` runs `signoff run signoff/skbias.toml` whole, and only a last line of SIGNOFF PASS means the library is signed off. While items are open the last line is SIGNOFF OPEN, and `signoff/pending` says what is open and why.
