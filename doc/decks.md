# Isolation decks

Every NMOS of skbias sits in a p-well that is isolated from the substrate: nBuLay below, NWell around. That is what lets VPW move away from VSS. The isolation only holds while the NWell ring is closed and the nBuLay sheet has no hole, and the kit's own checks do not look at either. The kit's DRC measures the width of NWell over nBuLay (nmosi.d) but not whether it closes, and Magic's extraction gives an NMOS its own body node whether or not the well is open. An open ring shorts VPW to the substrate and still passes DRC and LVS.

Three KLayout decks guard the isolated p-well:

| Rule | Deck | Checks |
| --- | --- | --- |
| tie | `decks/tie.lydrc` | Every isolated p-well reaches a p-well bias net (VPW), and every NWell over nBuLay an n-well bias net (VNW), through a contacted tap and the metal above it. Where the library file asks for bias pins, the net must also carry a label of that name in the top cell. |
| ring | `decks/ring.lydrc` | Every p-well that holds Activ over nBuLay is a hole in NWell, nBuLay lies under all of the hole, and NWell over nBuLay surrounds the hole at least nmosi.d (0.62 um) wide. |
| leak | `decks/leak.lydrc` | No net carries a bias label together with a rail label (VDD, VSS) or the substrate. |

The decks are KLayout DRC scripts in Ruby. They share `decks/isolation.drc`, which derives the wells and taps and extracts the nets. They run in batch KLayout, driven by `skbias.check`, and take their layer numbers and rule values from the kit's layer table and rule table through the driver. Net names and what must be found come from a library file in `decks/libraries/`.

## Running the decks

    python -m skbias.check build/array/skb_array.gds --library decks/libraries/skbias.toml
    python -m skbias.check $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
        --library decks/libraries/sg13g2_stdcell.toml

`make decks-array` and `make decks-kit` run exactly these two, `make decks-block` runs the first on the routed block (`build/block/shiftreg8.gds`), and `make test` runs all three. The array and the block must come out clean, and on the block tie also asks that VPW and VNW reach the block's own pins. On the kit's library a finding is accepted and a rule that could not run is not. `make decks-kit` also rewrites `doc/decks_kit.md` from its run.

| Option | Meaning |
| --- | --- |
| `GDS` | The layout. Every top cell is judged on its own unless `--top` names one. |
| `--library FILE` | The library file (required). |
| `--top CELL` | Judge this cell only. An unknown cell is an error. |
| `--rules tie,ring,leak` | The rules to run, all three by default. The option may be repeated, and a rule named twice runs once. |
| `--out DIR` | Where results go, `build/check/NAME` by default for `NAME.gds`. |
| `--timeout S` | Seconds each deck may take, 600 by default. |
| `--klayout PROG` | The KLayout program, `klayout` on PATH by default. |
| `--decks DIR` | Where the decks are, `decks/` by default. |

The driver prints one line per finding (rule, cell, x and y in um, message) and one summary line per rule, which says how many cells and wells or nets the rule judged.

| Exit status | Meaning |
| --- | --- |
| 0 | Every rule ran and found nothing. |
| 1 | At least one rule found something. |
| 2 | At least one rule could not run. |

A rule could not run when KLayout is missing, when the GDS or the library file is missing or unreadable, when the library file names a kit that is not installed under `$PDK_ROOT` or a top cell that the GDS lacks, when the deck stops with an error or runs past the time-out, when it did not write its marker database and its counts, or when it judged nothing where the library file says there must be something. An empty GDS on skbias therefore gives 2, never 0, and so does a misread nBuLay layer, because no isolated well is found.

Each rule runs in its own folder, `OUT/RULE/`, which holds the setup the deck read (`setup.json`), the KLayout log, the rule's marker database and its counts. `OUT/findings.lyrdb` gathers the findings of all rules with one category per rule, and opens in KLayout's marker browser over the GDS. `OUT/findings.txt` is the same as a plain table, and `OUT/summary.json` feeds reports.

## Library files

| Key | skbias | sg13g2_stdcell | Meaning |
| --- | --- | --- | --- |
| `kit` | ihp-sg13g2 | ihp-sg13g2 | The kit under `$PDK_ROOT` whose layer and rule tables the decks use. |
| `rails` | VDD, VSS | VDD, VSS | Rail net names. |
| `pwell_bias` | VPW | none | P-well bias net names. |
| `nwell_bias` | VNW | none | N-well bias net names. |
| `isolated_wells` | true | false | Isolated p-wells and NWell over nBuLay must be found, or tie and ring could not run. |
| `bias_pins` | true | false | Each bias net must reach a top-level label of its name, and leak must find a bias label, or it could not run. |

## How the decks see a layout

The decks derive wells, taps and nets as the kit's KLayout LVS deck does (its general derivations and connections), so that a deck and the kit's LVS agree on what a well is. Each top cell is flattened and judged on its own.

| Derived layer | Definition |
| --- | --- |
| isolated p-well | A hole in NWell that lies over nBuLay (the kit's `nwell_holes` and `iso_pwell`). |
| p-well | Everything that is not NWell, less PWell:block. |
| substrate | P-well that is not DigiSub and not under an nBuLay sheet that touches a hole (the kit's `pwell_sub`). |
| N+ and P+ Activ | Activ outside and inside pSD, less nSD:block (`nactiv`, `pactiv`). |
| P+ tap, N+ tap | P+ Activ in p-well and N+ Activ in NWell, less GatPoly. |

The nets follow the kit's connections: substrate to p-well, p-well to P+ taps, NWell to N+ taps, taps, source and drain Activ and GatPoly to Cont, and Cont up through every metal and via to TopMetal2, with the kit's abutted tap and source joins. Labels on the text and pin purposes of each metal name the net they sit on.

We differ from the kit's LVS in four places, each on purpose:

- The cell is surrounded by a frame of substrate 1 um wide. The kit takes the chip to end at the layout's extent, so a p-well band that is open at a row end but whose nBuLay reaches the extent would meet no substrate at all.
- Labels on the wells themselves (a VPW text on Substrate.text or a VNW text on NWell) are not read. A tapless cell labels its p-well that way for Magic, and counting such a label would let an untied well pass tie.
- Every piece of N+ Activ outside NWell connects to its contacts, not only pieces beside a gate, so a stray N+ diffusion is not left floating.
- Devices are not extracted. The decks need nets, not transistors.

## tie

tie takes each isolated p-well, finds the net under a point inside it, and asks which labels that net carries. The p-well reaches a label only through a P+ tap, Cont and metal, because the well itself carries no label in the decks' eyes. A p-well whose net carries no p-well bias name is a finding. So is one whose net carries VPW only inside cells while the library file asks for bias pins, which is how a block whose straps were removed shows up. The same is done for every NWell polygon over nBuLay with the n-well bias names.

A finding marks the well and names what it reaches. Here is the case `untied_band` of `tests/cases/tie.py`, whose upper band has its taps replaced by fill:

    tie    case     3.600  15.120  isolated p-well at (0.650, 12.600)-(6.550, 17.640) reaches no VPW net through a tap (reaches no labelled net)

![A tie finding](decks_tie.png)

## ring

ring looks at two things. First, a p-well polygon that holds Activ over nBuLay (the kit's Iso-PWell-Activ) but is not a hole in NWell is open to the substrate. The finding marks that p-well over nBuLay, and where the opening is a gap in NWell narrower than twice NW.b it marks the gap as well. Second, for every hole over nBuLay, nBuLay must lie under all of the hole, and NWell and nBuLay together must cover a ring of nmosi.d around it. A hole in the nBuLay sheet under a run of cells joins the p-well to the substrate even though NWell closes the ring, which the kit's nmosi.b and nmosi.d rules do not see (design review, case 16). An open p-well with no Activ over nBuLay, such as a band of fill cells alone, is not reported yet. It is the listed miss `todo:case:ring_fill_band_open`, because nBuLay that reaches past the outer edge of its NWell ring also lies under p-well outside any hole, and telling the two apart needs more than the Activ test we use now.

That finding marks the uncovered part of the hole and the thin part of the ring, and gives the uncovered area. Here is the case `wall_gap` of `tests/cases/ring.py`, where a 0.5 um cut runs across the NWell wall of one endcap:

    ring   case     3.225  15.120  p-well over nBuLay at (-0.100, 12.600)-(6.550, 17.640) is not enclosed by NWell and opens to the substrate through an NWell gap at (-0.700, 13.610)-(0.650, 14.110)

![A ring finding](decks_ring.png)

## leak

leak collects the labels on every net and the nets of the substrate. A net that carries a bias name together with a rail name, or that touches the substrate, is a finding. The substrate counts as a rail even where no cell labels it, because no skbias cell ties it to VSS and a p-well that is open to it is shorted to whatever biases it. The finding marks the metal under the bias label and the metal under the rail label, or the substrate it joins. Here is the case `vpw_bridge` of `tests/cases/leak.py`, where a Metal1 stub in one fill cell joins the VSS rail to the VPW line:

    leak   case     3.840  14.838  VPW joined to VSS: VPW at (0.200, 14.280)

![A leak finding](decks_leak.png)

The pictures are drawn by `doc/decks_picture.py` from these three cases, with the finding's markers as white outlines over the layout.

## Run time

The three decks took 8.8 s on the abutment array, against 25.5 s for the kit's DRC (its main deck, `run_drc.py --mp=1`) on the same array, a ratio of 0.34. Both ran on this machine at commit e8ec503, one after the other, each held to one core with `taskset`. The kit's DRC found only its density rules there, which fail on any small layout without fill.
