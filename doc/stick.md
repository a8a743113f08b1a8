# Stick diagrams

We draw every skbias cell as a short text file, `cells/NAME/NAME.stick`, and compile it to GDS with `python -m skbias.stick`. The file says which transistors sit side by side, which nets their diffusions and gates carry, where the gate contacts go and how Metal1 joins them. It holds no coordinates. The compiler takes every dimension from the kit's rule table (through `skbias.kit`) and from the library template `template/skbias.toml`, so a cell stays correct when a rule or a template number changes.

A cell is a whole number of 0.48 µm sites wide and 12 Metal1 tracks (5.04 µm) tall. VSS runs on track 0 and VDD on track 12. The body bias lines run inside the cell, VPW on track 2 and VNW on track 10, and the signal tracks 3 to 9 lie between them. The NMOS devices sit in an isolated p-well band over nBuLay, biased through VPW, and the PMOS devices sit in NWell, biased through VNW.

## A first example

Here is the inverter, `cells/skb_inv_1/skb_inv_1.stick`.

```
# Y = !A
cell skb_inv_1

pmos 1.12 : VDD A Y
nmos 0.74 : VSS A Y

contact A 1 5 <<
wire Y 2:n 2:p
pin A t0:5 1<<:5
pin Y 2:5 t2:5
```

The two rows are read column by column. Column 0 is a diffusion column holding the sources (VDD above, VSS below), column 1 is the gate A shared by both devices, and column 2 holds the drains on net Y. The PMOS is 1.12 µm wide and the NMOS 0.74 µm. The gate gets one contact on track 5, moved two steps left so that it sits over column 0. The Y wire runs from the middle of the NMOS drain contacts (`2:n`) up to the PMOS drain contacts (`2:p`). Both pins run along track 5 from their net's metal to the nearest Metal2 track (`t0` and `t2`), so a router can drop a Via1 on each.

## Statements

One statement is written per line. Blank lines are ignored, and `#` starts a comment that runs to the end of the line. Net and cell names start with a letter or an underscore and go on with letters, digits and underscores.

| Statement | Form | Meaning |
|---|---|---|
| cell | `cell NAME` | The cell name. It is required, may appear only once, and the command line wants it to match the file name. |
| sites | `sites N` | The least cell width in sites. The compiler widens the cell when the columns need more. |
| nmos, pmos | `nmos WIDTH : TOKENS` | One row of columns. WIDTH in µm applies to every strip of the row that has no width mark of its own. Each kind may appear once. |
| contact | `contact NET COLUMN TRACK [SHIFT]` | A gate contact on a gate column and a signal track. |
| wire | `wire NET POINT POINT ...` | A Metal1 path of `signal.wire_width` (0.16 µm) through two or more points. |
| pin | `pin NET POINT [POINT]` | A Metal1 pin of `signal.pin_width` (0.21 µm) on one point or between two, with its label. |
| wire2 | `wire2 NET POINT POINT ...` | A Metal2 path of Mn.a (0.20 µm) through two or more points. |
| via | `via NET POINT [h]` | A Via1 on a point, with a Metal1 landing long along the column (across it with `h`) and a Metal2 landing long across. |
| tap | `tap VPW` or `tap VNW` | A tap under a bias line. |
| wall | `wall` | An NWell wall across the p-well band. |

The net names of `wire`, `wire2`, `via` and `pin` are not checked against what they touch. The name of a pin becomes its label, and the names of wires and vias serve only the reader.

## Rows and columns

A row alternates diffusion columns and gate columns, starting and ending with a diffusion column, so it always has an odd number of tokens, not counting width marks. When both rows are present they must have the same count, so the shorter one is padded with `.`.

| Token | Column | Meaning |
|---|---|---|
| `NET` | diffusion | Contacted diffusion on NET. |
| `~` | diffusion | Diffusion with no contact, shared by two gates in series. |
| `.` | diffusion | No diffusion. |
| `NET` | gate | A gate on NET, with diffusion on both sides. |
| `\|` | gate | No gate. The strip ends on the left and a new one starts on the right. |
| `.` | gate | No gate, which ends a strip just as `\|` does. |
| `@W` | none | The width W in µm of the strip that starts at the next column (see below). |

A strip is a run of diffusion columns joined by gates. It must start and end on a contacted column, never on `~`, and a gate must have diffusion on both sides.

Two nets get special treatment. VSS in the nmos row and VDD in the pmos row are rail connections, and their column gets no contacts inside the strip. Instead the Activ runs on as a tongue past the bias line to a single contact next to the rail, and a Metal1 stub joins that contact to the rail. The tongue is as wide as a contact column, except that on a side with a gate it is held back to Gat.d from the gate poly. The bias line thus crosses the source without touching it. The NMOS rail contact sits `edge.activ` above the bottom edge, and the PMOS one pSD.c inside the pSD edge.

Every other net gets as many contacts as fit into its column (Cnt.a at Cnt.b spacing, Cnt.c inside the strip), centred, and one Metal1 bar over them that reaches M1.c1 past the end contacts. On the rail side the contacts keep M1.b + M1.c1 away from the bias line, so that the bar clears the line by M1.b. A column where no contact fits is an error.

## Gates and gate contacts

Each gate is a GatPoly line Gat.a wide on its column, reaching Gat.c past its strip. When the two rows carry the same net in a gate column, one poly line runs from below the NMOS strip to above the PMOS strip, and one contact serves both devices. When the nets differ, each row gets its own poly line, which runs from its strip to its contacts, and the two lines must stay Gat.b apart. A gate column may also hold a gate in one row only.

Every gate needs at least one `contact`. COLUMN must be a gate column of the cell, TRACK a signal track, and NET a gate of that column in at least one row. The contact is a Cnt.a square on the track, inside a GatPoly pad that encloses it by Cnt.d, and covered by a Metal1 patch that reaches M1.c1 above and below it. A contact must keep Cnt.e from both strips, which in practice puts it on a track between them.

The shift moves the contact sideways.

| Shift | Moves by | Check |
|---|---|---|
| none | 0 | |
| `<`, `>` | the contact shift, 0.115 µm | none needed, the shift is sized for Gat.b |
| `<<`, `>>` | half a column pitch, 0.255 µm, onto the diffusion column | the gate column beyond must be empty (`.` or `\|`) in both rows |

The contact shift is the largest step, rounded down to the grid, that keeps the pad Gat.b away from the poly of the next gate column. A shifted pad is joined to its gate by a poly strap as tall as the pad, so that no notch is left under Gat.b.

## Points, wires and pins

A point is written `COLUMN[SHIFT]:TRACK`, as in `2:7`, `3<:4` or `1<<:6`. The shift moves the point by the same steps as a contact shift, so `1<<:4` lies on column 0. A point `tN:TRACK` lies on Metal2 track N (`metal2.offset` plus N times `metal2.pitch`) and takes no shift. TRACK is a signal track number, or `n` or `p` for the middle of the contact bar of that column in the nmos or pmos row. A column without a contact bar there (a rail column, a `~` column or a gate column) has no `n` or `p` point.

Each step of a wire or pin keeps either its column or its track. The compiler draws every step as a rectangle from point to point, widened on all sides by half the wire width, so the corners of a path are closed. A pin is drawn on both Metal1.drawing and Metal1.pin, and its label goes on Metal1.text at the middle of its first step. A pin end on a Metal2 track reaches V1.a/2 + V1.c1 (0.145 µm) past the track, so that a Via1 with its end enclosure fits there. A pin with one point is a square. Wires, pins and gate contact metal must stay half of M1.b inside the cell sides, so that any neighbour can abut, and the compiler stops with an error where they don't.

Apart from the cell sides, the compiler does not check Metal1 spacing between wires, pins, contact bars and gate contacts, so we rely on the sign-off DRC for that. Note that two neighbouring columns are only 0.255 µm apart, too close for two parallel Metal1 wires.

## The second example

The nand2, `cells/skb_nand2_1/skb_nand2_1.stick`, shows series devices and split gate contacts.

```
# Y = !(A & B)
cell skb_nand2_1

pmos 1.12 : VDD B Y A VDD
nmos 0.74 : VSS B ~ A Y

contact B 1 5 <<
contact A 3 4 <
wire Y 4:n 4:7 2:7 2:p
pin A t1:4 3<:4
pin B t0:5 1<<:5
pin Y 2:7 4:7
```

The two PMOS devices are in parallel. They share the drain Y in column 2, and each has a VDD source on the outside. The NMOS devices are in series, joined by the uncontacted column 2. The B contact moves onto column 0, as in the inverter. The A contact moves only one step left, since a move onto column 2 would bring its pad within Gat.b of gate B. The shift also keeps pin A clear of the Y wire on column 4. Pin A runs along track 4 to Metal2 track 1 and pin B along track 5 to Metal2 track 0, one track apart so that they pass each other. Pin Y, on track 7, already crosses Metal2 track 2. The Y wire climbs from the NMOS drain to track 7, crosses to column 2 and rises into the PMOS drain bar.

## Placement

Columns are placed at a fixed half pitch, Gat.a/2 + Cnt.f + Cnt.a/2 rounded up to the grid, which is 0.255 µm. It puts each diffusion contact Cnt.f from the neighbouring gate, so a contacted gate pitch is 0.51 µm. The cell is made wide enough for the columns plus, on each side, a contact column half width (Cnt.a/2 + Cnt.c) and the `edge.activ_side` keep-out. It is rounded up to whole sites, and never narrower than `sites`. The columns are then centred in the cell. The inverter comes out 3 sites wide and the nand2 4.

Tracks map to y at the Metal1 pitch of the tech LEF, 0.42 µm. Each strip is placed as near its rail as two limits allow.

- its gate endcap must keep Gat.d from the Activ pad of the rail contact, and
- the strip must reach far enough past the bias line for one contact whose Metal1 bar clears the line by M1.b.

An NMOS strip narrower than 0.755 µm therefore has its top edge at 1.41 µm, and a wider one sits on 0.655 µm and grows upward. A PMOS strip narrower than 0.59 µm has its bottom edge at 3.63 µm, and a wider one hangs from 4.22 µm. The 0.74 µm NMOS of the inverter covers 0.67 to 1.41 µm and the 1.12 µm PMOS 3.10 to 4.22 µm.

## Strips of their own width

A row may hold strips of different widths. A mark `@W` written right before the first diffusion column of a strip gives that strip the width W in µm, and every strip without a mark takes the WIDTH of its row. The mark takes no column, so the columns are numbered as if it were not there. It may stand at the start of the row or right after a `|` or `.` gate column, in front of a contacted column. An and2 with a stronger output stage could have these rows.

```
pmos 1.12 : VDD B N A VDD | @1.30 VDD N Y
nmos 0.74 : VSS B ~ A N | @1.00 VSS N Y
```

The nand2 in columns 0 to 4 keeps the row widths, and the inverter in columns 6 to 8 gets a 1.30 µm PMOS and a 1.00 µm NMOS. Each strip is placed on its own as described above, so the 1.00 µm NMOS covers 0.655 to 1.655 µm while the 0.74 µm one beside it stays at 0.67 to 1.41 µm. Whatever depends on a strip follows the strip of its own column. That holds for the diffusion contacts and their bar, the rail tongue, the Activ, the gate poly with its endcaps and the `n` and `p` points. A poly line shared by both rows runs from the NMOS strip of its column to the PMOS strip of the same column. A gate contact must keep Cnt.e from the strips of its own column and of the diffusion columns on either side, so a contact may sit on a track next to a narrow strip that would be too close to a wide one elsewhere in the row. The nmosi.c and NW.c checks against the NWell edge are made strip by strip, which with the template numbers allows NMOS strips up to 1.475 µm and PMOS strips up to 1.39 µm.

The parser stops on a mark that is no number or not above 0, and on a mark that does not stand right before the first diffusion column of a strip. That covers a mark in front of a `~` or `.` column, inside a strip, in front of a gate column and at the end of the row. A width off the 5 nm grid is reported by the compiler, with the line of the row.

## Metal2 wires and vias

`wire2` draws a Metal2 path Mn.a (0.20 µm) wide through its points, and `via NET POINT [h]` draws a Via1 on one point. The points are written as for `wire`, and so are the steps, each of which keeps its column or its track and is widened by half the width on all sides. A via is a V1.a (0.19 µm) square with a Metal1 landing and a Metal2 landing around it.

| Landing | Across the column (x) | Along the column (y) |
|---|---|---|
| Metal1 | V1.a + 2·V1.c, 0.21 µm | V1.a + 2·V1.c1, 0.29 µm |
| Metal1 with `h` | V1.a + 2·V1.c1, 0.29 µm | V1.a + 2·V1.c, 0.21 µm |
| Metal2 | 0.29 µm | Mn.a, 0.20 µm |

The Metal1 landing has its end enclosure V1.c1 at the top and bottom, where a wire along the column leaves it. We write `h` where a tall landing would not fit. That is mostly a via on track 3 over the contact bar of an NMOS strip, where a tall landing would come within M1.b of the VPW line. The Metal2 landing is always long across and only as tall as a Metal2 wire, so a horizontal `wire2` through it needs nothing more, and two Metal2 wires one track apart still keep Mn.b with vias on them. It encloses the via by 0.05 µm at its ends and by 0.005 µm along its sides, the Metal2 end and side enclosures of Via1. Any word after the point other than `h` is a parse error.

In the and2 above, the nand2 output could be carried over to the gate of the output stage on Metal2.

```
contact N 7 6 <<
via N 4:6
wire2 N 4:6 7<<:6
via N 7<<:6
```

The first via sits on the N wire of column 4, the Metal2 path runs along track 6, and the second via lands on the gate contact of column 7, moved onto column 6.

The `tN:TRACK` point of a pin is its landing. A router drops a Via1 there and leaves along Metal2 track N in one direction, up or down, or stacks a Via2 on it at once. So once every `wire2` and `via` is drawn, the compiler checks the cell's Metal2 against each landing. Metal2 must stay clear of the landing itself, and it must leave the track free on at least one side, above the landing or below it. We do not keep the whole track free. Inside a flip-flop Metal2 runs across the cell on several tracks, and a rule like that would leave no room for any pin under those wires. The compiler also holds Metal2 back from the cell sides, as it does Metal1.

| Check | Limit |
|---|---|
| Metal2 near a landing | none within Mn.a/2 + Mn.b (0.31 µm) of the track centre line and within V1.a/2 + V1.c1 + Mn.b (0.355 µm) of the landing along the track |
| Metal2 crossing the track of a landing | above the landing or below it, not both |
| Metal2 to the cell sides | half of Mn.b, 0.105 µm |
| Metal1 of a via to the cell sides | half of M1.b, as for wires |

A shape too near a landing or a cell side is an error on the line of its `wire2` or `via`. Metal2 that crosses the track both above and below a landing is an error on the line of the later of the statements involved. A via on a pin's own landing is refused by the first check, and the router puts its own via there anyway. Since the tracks are 0.42 µm apart, a horizontal Metal2 wire must run at least two tracks above or below a landing. In the inverter, with pins landing on Metal2 tracks 0 and 2 at track 5, a Metal2 wire may cross those two tracks on track 3 or on tracks 7 to 9, but not on both. With the Metal2 tracks on the site centres, a via on the first or last Metal2 track of a cell comes 0.095 µm from the side and is refused too.

The compiler does not check width and spacing among the cell's own Metal2 shapes, Via1 spacing, or the Metal1 of a via against other Metal1, so we leave them to the sign-off DRC. The LEF view lists every Via1 and Metal2 shape of the cell under OBS, after the Metal1 obstructions and in that order, as the kit's own cells do.

## What the compiler adds

Besides the devices and routes of the stick, every cell gets the same frame.

| Shape | Layer | Where |
|---|---|---|
| Cell outline | prBoundary.boundary | The whole cell. |
| VSS and VDD rails | Metal1.drawing, Metal1.pin, Metal1.text | Centred on the bottom and top edges, `rails.width` wide, shared with the next row. |
| VPW and VNW bias lines | Metal1.drawing, Metal1.pin, Metal1.text | On tracks 2 and 10, `bias.width` wide, across the cell. |
| Rail tongues | Activ.drawing, Cont.drawing, Metal1.drawing | For each VSS or VDD column, as described above. |
| NWell | NWell.drawing | From `wells.nwell_y` up past the top edge, far enough to hold the PMOS rail contact pad NW.c inside, and `wells.nwell_side` past both sides. |
| nBuLay | nBuLay.drawing | From below the bottom edge up to the top edge, reaching `wells.nbulay_reach` (at least nmosi.b) past the nearest place an NMOS Activ may take, which is `edge.activ` above the bottom edge and `edge.activ_side` in from the sides. |
| pSD | pSD.drawing | Over the PMOS half, from `wells.psd_y` to the top edge, only when the cell has a pmos row. |
| Well labels | Substrate.text, NWell.drawing | VPW half a track below `wells.nwell_y`, VNW half a track above it. |

The VNW well label is put on NWell.drawing rather than on NWell.text, because Magic's GDS reader in the kit takes NWell labels from the drawing layer only.

## Taps and walls

`tap VPW` and `tap VNW` draw an Activ bar across the cell, from `edge.activ_side` on each side, centred on the bias line and 0.30 µm tall (a contact with Cnt.c above and below). Its contacts are spread along it and connect straight to the bias line above. A VPW tap gets its own pSD across the whole cell width, so that taps side by side merge it, enclosing the Activ by pSD.c1 or more above and below, grown until its area meets pSD.k and its height pSD.a. A VNW tap lies inside NWell and gets no pSD of its own. A cell too narrow for the tap's Activ area (Act.d) is an error, and so is a VPW tap whose pSD does not fit between `edge.psd` and `wells.nwell_y`. A tap in a cell with transistor rows is an error. The biastap cell holds one of each in 2 sites, and a wall changes the VPW tap as described below.

`wall` draws NWell from the bottom edge up to `wells.nwell_y`, where it meets the cell's NWell, and from `wells.nwell_side` past the left side. On its own it ends short of the right side by the larger of NW.b/2 and nmosi.c − `edge.activ_side`, so a neighbour's NMOS Activ stays nmosi.c away and two walls side by side stay NW.b apart, and the cell's nBuLay starts at its left side. A cell whose wall would be narrower than NW.a inside it is an error. With a `tap VPW` beside it the tap becomes a P+ tie of the least Activ area (Act.d) at the right side, the wall ends nmosi.c short of the tie, and the nBuLay starts nmosi.b before the tie. That start must still lie under the wall's NWell, and the NWell over nBuLay must be nmosi.d wide, or the cell is too narrow. A `tap VNW` in the same cell is the usual bar across the cell. The endcap uses a tied wall to close the isolated p-well band at a row end and to tie both wells there.

## Running the compiler

```
python -m skbias.stick cells/skb_inv_1/skb_inv_1.stick cells/skb_nand2_1/skb_nand2_1.stick --out build/gds
```

Each stick file is written to `OUT/NAME.gds` with one top cell NAME. `--out` defaults to `build/gds`, and `--kit` names a kit under `$PDK_ROOT` other than the default `ihp-sg13g2`. An error is printed as `error: FILE:LINE: message` on stderr, and the remaining files are still compiled. Errors that belong to the whole file, such as an unreadable file, a missing cell line or a cell name that differs from the file name, carry line 0.

| Exit status | Meaning |
|---|---|
| 0 | Every file compiled. |
| 1 | At least one stick file failed. |
| 2 | The kit or the template could not be loaded. |
