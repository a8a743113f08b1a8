# Library template

Every skbias cell is one row tall and sits on one site, `skbias_site`. Rows alternate R0 and MX, and each rail is shared by the two rows beside it. The NMOS half of a row lies in an isolated p-well over nBuLay and the PMOS half in NWell, and two extra Metal1 lines run through every cell to bias them: VPW for the p-well and VNW for the NWell. The NMOS halves of two rows that share a VSS rail form one p-well band, closed by NWell above and below and by endcaps at the row ends.

The numbers behind this are kept in `template/skbias.toml`, where the stick compiler and the LEF writer read them. When the template is loaded, `check()` in `skbias/template.py` holds most of them to the kit's rules and refuses a template that breaks one, because a bad edit there would spoil every cell at once. Rule names and values below are those of the kit's rule table, which its KLayout DRC deck reads. All values are in µm.

![skb_inv_1](skb_inv_1.png)

The picture of the inverter is made by `doc/picture.py` from the compiled cell, in the kit's KLayout layer colours.

## Site and tracks

| Number | Value | Rule | Reason |
|---|---|---|---|
| `site.width` | 0.48 | Metal2 pitch | The Metal2 pitch of the kit's technology LEF. Every cell is a whole number of Metal2 pitches wide. |
| `site.tracks` | 12 | Metal1 pitch 0.42 | Twelve horizontal Metal1 tracks of the technology LEF make the site 5.04 tall. |

The kit's own site is 3.78 tall. Ours is taller because the two bias lines, and the rail contacts that reach past them, take tracks of their own.

| Track | y | Use |
|---|---|---|
| 0 | 0 | VSS rail |
| 2 | 0.84 | VPW line |
| 3 to 9 | 1.26 to 3.78 | Signals |
| 10 | 4.20 | VNW line |
| 12 | 5.04 | VDD rail |

Tracks 1 and 11 carry no wire, because the Metal1 tabs of the rail contacts take their place.

## Rails and bias lines

| Number | Value | Rule | Reason |
|---|---|---|---|
| `rails.width` | 0.30 | M1.e (0.22 beside lines wider than 0.30) | The widest rail that still spaces at M1.b (0.18). A wider rail beside a bias line would fall under M1.e. |
| `bias.vpw_track` | 2 | Act.b (0.21) | See below for why not track 1. |
| `bias.vnw_track` | 10 | Act.b | Mirror image of VPW. |
| `bias.width` | 0.22 | V1.a (0.19), V1.c (0.01) | A Via1 with its enclosure on both sides needs 0.21. A 0.22 stripe is also what OpenROAD's pdngen dropped vias onto in an earlier probe. |

Each source on a rail reaches it without any Metal1 crossing a bias line. The NMOS source Activ runs on as a tongue under the VPW line to a single contact next to the rail, and a Metal1 tab from the VSS rail comes up to meet that contact. The PMOS source does the same under the VNW line, with a tab down from VDD. The line passes over the tongue without touching it, and no Metal1 crosses a bias line anywhere inside a cell.

With the VPW line on track 1 this would not work. M1.b would leave no room for a tab above the rail, and the contact with its Activ would have to sit across the row edge. There it would meet the Activ of the mirrored row below closer than Act.b. Track 2 leaves room for the tab.

## Signal tracks

| Number | Value | Rule | Reason |
|---|---|---|---|
| `signal.first_track` | 3 | | First track above the VPW line. |
| `signal.last_track` | 9 | | Last track below the VNW line. |
| `signal.wire_width` | 0.16 | M1.a (0.16) | Minimum Metal1 width. |
| `signal.pin_width` | 0.21 | V1.a, V1.c | A Via1 lands on a pin with its enclosure. |

## Row edges

Each cell keeps its Activ and pSD away from its own edges, so that any two cells can abut, in either orientation, without looking at each other.

| Number | Value | Rule | Reason |
|---|---|---|---|
| `edge.activ` | 0.105 | Act.b (0.21) | Half of Act.b inside the top and bottom edges, so the Activ of two mirrored rows stays Act.b apart. |
| `edge.psd` | 0.09 | pSD.d (0.18) | The P+ tap's pSD stays this far inside the bottom edge, half of pSD.d, so pSD.d holds against the mirrored row's N+ Activ across the VSS rail. The PMOS rail contact is placed as if the keep-out held at the top edge too. |
| `edge.activ_side` | 0.18 | pSD.c (0.18), pSD.d (0.18) | pSD stops at the left and right cell edges, and pSD.c asks 0.18 of pSD around P+ Activ. The tap's pSD reaches its cell sides, and pSD.d asks the same 0.18 of a neighbour's N+ Activ. |

At the top edge pSD does not keep out. Every cell carries pSD along its whole VDD edge, and it merges with the mirrored row's pSD across the rail into one unbroken band. A keep-out of 0.09 on both rows would leave 0.18 between them, under pSD.b (0.31). Where a cell with pSD met one without across the rail, the two would also touch at a corner, which gives pSD.a and pSD.b. Cells with PMOS have pSD from `wells.psd_y` up. Cells without it (the tap, the fill and the endcap) start their band pSD.d1 (0.03) above the N+ tap under the VNW line, at 4.38, which leaves a band 0.66 tall.

Note that the PMOS rail contact Activ ends 0.27 below the top edge, not 0.105 (`edge.psd` plus pSD.c), so a cell with pSD kept off the top edge would still be clean.

## Wells and nBuLay

| Number | Value | Rule | Reason |
|---|---|---|---|
| `wells.nwell_y` | 2.52 | nmosi.c (0.39), NW.c (0.31) | NWell starts on track 6 in every cell, and neighbours abut with no notch. |
| `wells.psd_y` | 2.52 | pSD.c, pSD.d | pSD covers the NWell half of the cell. |
| `wells.nwell_side` | 0.70 | NW.c, Magic's pnp rule | NWell reaches past the left and right edges. |
| `wells.nbulay_reach` | 1.24 | nmosi.b (1.24) | nBuLay reaches past every NMOS Activ, wherever the keep-outs let it sit. |

NWell runs from `wells.nwell_y` up past the top edge. It must stay nmosi.c from the NMOS Activ below and enclose the PMOS Activ above by NW.c, which with the inverter's strips allows any start from 1.80 to 2.79. We take track 6 and use it in every cell, and the compiler refuses a strip that comes too close to it. At the top the NWell goes 0.04 past the edge, which is just enough to enclose the PMOS rail contact by NW.c. pSD runs from 2.52 to the top edge, and only cells with PMOS have it.

The side overhang is set by Magic rather than by a DRC rule. The kit's Magic technology reads a GDS (its cifinput section) with a rule that takes P+ diffusion in NWell over nBuLay as a pnp device (pnpmpa) wherever the NWell-over-nBuLay region is narrower than 2.28. A lone inverter, 1.44 wide, with a 0.13 overhang, the least NW.c needs with the 0.18 side keep-out, was extracted in the sign-off LVS as a pnpmpa instead of a PMOS. With 0.70 on both sides a cell of two sites is 2.36 wide in NWell, which clears 2.28, and so does every wider cell. The one-site fill cell has no P+ diffusion. The region is 2.52 tall in a lone row, which also clears 2.28.

nBuLay covers every cell and reaches nmosi.b past any place an NMOS Activ may sit. Since Activ keeps 0.18 from the sides and 0.105 from the bottom edge, nBuLay reaches 1.06 past the sides and 1.135 below the bottom edge. It stops at the top edge, where the nBuLay of the mirrored row above starts, so a block's nBuLay is one sheet. The NWell overhang of 0.70 stays inside the 1.06.

For the inverter (1.44 wide) this gives:

| Layer | x | y |
|---|---|---|
| NWell | −0.70 to 2.14 | 2.52 to 5.08 |
| pSD | 0 to 1.44 | 2.52 to 5.04 |
| nBuLay | −1.06 to 2.50 | −1.135 to 5.04 |

## Strips and gate contacts

The stick compiler places each diffusion strip as near its rail as two limits allow. Its gate endcap (Gat.c, 0.18) must keep Gat.d (0.07) from the Activ of the rail contact, and at least one drain contact must fit beyond the bias line with its Metal1 M1.b (0.18) from the line and M1.c1 (0.05) past the contact.

| Strip | Rail contact Activ | Limit from the rail contact | Limit from the bias line | Result for the inverter |
|---|---|---|---|---|
| NMOS, 0.74 | 0.105 to 0.405 | bottom at least 0.655 | top at least 1.41 | 0.67 to 1.41 |
| PMOS, 1.12 | 4.47 to 4.77 | top at most 4.22 | bottom at most 3.63 | 3.10 to 4.22 |

A gate contact must keep Cnt.e (0.14) from both strips. With these strip widths that leaves tracks 4, 5 and 6 (1.68, 2.10 and 2.52). Track 3 is too close to the NMOS strip and track 7 to the PMOS strip. Wider strips leave fewer tracks.

## Metal2 tracks

| Number | Value | Rule | Reason |
|---|---|---|---|
| `metal2.pitch` | 0.48 | | The Metal2 pitch of the kit's technology LEF. |
| `metal2.offset` | 0.24 | | Tracks run on the site centres. |

The technology LEF gives offset 0, and the kit's platform in OpenROAD-flow-scripts makes Metal2 tracks at 0.42. We follow the technology LEF pitch and move the tracks onto the site centres.

Every signal pin runs along a signal track from its net's metal to the nearest Metal2 track, and its end there reaches V1.a/2 + V1.c1 (0.145) past the track, so a router can drop a Via1 with its end enclosure on it. The columns of a cell are 0.255 apart and centred, so they seldom fall on a Metal2 track themselves. Pin metal, like all Metal1 off the full-width lines, keeps half of M1.b (0.09) from the cell sides.

## Taps and endcaps

| Number | Value | Rule | Reason |
|---|---|---|---|
| `taps.distance` | 23 | LU.a, LU.b (20) | Passed to `tapcell -distance`. The smallest distance at which the widest row cell, skb_decpff_1 at 42 sites, fits between two taps of a first or last row. |

OpenROAD's tapcell puts a tap every D in the first and last rows, and in the inner rows one every 2D, offset by D from one row to the next. The two rows of a p-well band, and the two rows that share an NWell across a VDD rail, therefore hold a tap every D between them. Distances are rounded down to whole sites. With `-distance 10` the first and last rows left 18 free sites between taps, so the flip-flop could not be placed (review of the flip-flop layout, row L1), and 23 is the smallest distance that leaves room for its 42 sites. `doc/tap_positions.tcl` places endcaps and taps in eight rows of 240 sites, and gives for `-distance 23`:

| Rows | First tap from the row start | Tap pitch | Free sites between taps |
|---|---|---|---|
| first and last | 22.08 | 22.08 (46 sites) | 43 after the endcap, then 44 |
| inner, every other one | 22.56 | 45.12 (94 sites) | 44 after the endcap, then 92 |
| inner, the others | 45.12 | 45.12 | 91 after the endcap, then 92 |

A tap of a band thus stands every 22.1 to 22.6 along the band, and the middle of a gap lies about 11.3 along the row from the nearest one, inside the 20 of LU.a and LU.b. The template check refuses a distance whose half passes either rule.

The first tap stands a whole distance from the row start, so a cell against the endcap would be 21 or more from its nearest tap. A row of endcap, skb_decpff_1 and a tap 22.08 in gave LU.a on the flip-flop's P+ Activ, and an inverter against the endcap gave LU.a and LU.b (design review row 22). Every row end is therefore tied, and the endcap carries the ties itself. A bias tap beside every endcap would also work, but it takes 4 sites at each row end against the tied endcap's 3, and tapcell would not place it, since it puts its first tap a distance in. The tied endcap is placed by tapcell at both ends of every row, as before.

The bias tap `skb_biastap` is 2 sites wide. It holds a P+ tap under the VPW line and an N+ tap under the VNW line, each an Activ bar of 0.60 by 0.30 with one contact straight up to its line. The P+ tap's pSD spans the whole cell width, so that two taps side by side merge it (pSD.b), and a neighbour's N+ Activ stays `edge.activ_side` (0.18) away from it, which is pSD.d. Above and below the Activ it is grown from pSD.c1 until it meets pSD.a (0.31) and pSD.k (0.25 µm²), which already holds at pSD.c1 (0.03).

The endcap `skb_endcap` is 3 sites wide and one-sided. It puts an NWell wall across the p-well band, from the bottom edge up to `wells.nwell_y` and from 0.70 past its outer (left) side inwards. Beside the wall, at the inner side, it holds a P+ tie under the VPW line, and across its NWell an N+ tie under the VNW line like the bias tap's. The P+ tie sits in the isolated p-well, so three rules of isolated NMOS apply to it and set the cell's width:

| Shape | x | Rule |
|---|---|---|
| P+ tie | 0.85 to 1.26 | `edge.activ_side` from the inner side, 0.41 wide for Act.d (0.122 µm²) at 0.30 tall |
| NWell wall | −0.70 to 0.46 | nmosi.c (0.39) from the tie |
| nBuLay | from −0.39 | nmosi.b (1.24) past the tie, and still under the wall's NWell |
| NWell over nBuLay beside the band | −0.39 to 0.46 | 0.85 wide, against 0.62 for nmosi.d |

In 2 sites the nBuLay would have to start 0.87 past the outer side, outside the wall's 0.70, and the stick compiler refuses it. The tie's pSD starts pSD.c1 before the tie and reaches the inner side, like the bias tap's. A neighbour's NMOS Activ stays 1.16 from the wall. The neighbour's nBuLay, which reaches 1.06 past its own side, ends inside the endcap. OpenROAD's tapcell mirrors the endcap at the right end of a row, which puts the wall on the outer side there too. Rows that share a rail must end at the same x, or the walls of the two rows miss each other at the rail.

### Ties in the abutment array

The abutment array (`python -m skbias.array`) follows the same policy. Each row fills the gap after a tie, the endcap or a bias tap, with cells up to the distance, takes it out to the distance with fill and places a bias tap. The bottom row starts with skb_decpff_1 against its endcap and the next row with skb_inv_1, both with their first tap 22.56 away, and the rows are made equally long with fill and taps under the same rule. The kit's DRC in the sign-off run finds nothing on the array, LU.a and LU.b included (drc check of `signoff run signoff/skbias.toml` at commit 29814f8).

`python -m skbias.ties` reports how far each Activ lies from a tie of its own well, measured along paths inside the well as the kit's LU.a grows its ties inside NWell. It only reports. On the abutment array, from `make decks-array` at commit 29814f8:

| Well | Farthest Activ from a tie of its well |
|---|---|
| p-well bands, N+ Activ to a P+ tie | 11.53 |
| NWell, P+ Activ to an N+ tie | 11.58 |

The farthest points lie in the middle of a gap between taps. The figure is at most 0.5 % long, from the polygon that stands in for a circle.
