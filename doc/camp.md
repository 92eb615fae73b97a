# CAMP library manual

## 1. Design

CAMP draws analog layouts for IHP SG13G2 with klayout.db. Every device is an instance of the kit's SG13_dev PCell (nmos, pmos, ptap1, ntap1, via_stack), placed with its parameters as strings, so LVS sees the kit's own device and parameters. A primitive is a function that draws into a Component, a klayout.db cell with named ports. A port holds a net name, a metal layer and a box in um. A block places primitives, joins their ports with route calls and labels its top-level ports on the metal's pin purpose.

Sizes are in um and must lie on the 5 nm grid. A finger under 0.3 um must also be a multiple of 10 nm, because the PCell otherwise draws a device without contacts. Every parameter is checked before anything is drawn, and a bad one raises ValueError with the parameter, its value and the legal range.

## 2. Kit

camp.kit registers SG13_dev from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python, with its pycell4klayout-api on the path, and sets the layout's technology to sg13g2. A missing PDK_ROOT or kit folder raises RuntimeError naming the folder looked for. The layers that CAMP draws on are given below.

| Name | GDS layer | Use |
|---|---|---|
| activ | 1/0 | read from PCells only |
| gatpoly | 5/0 | gate contact straps |
| cont | 6/0 | gate contacts |
| metal1, metal1_pin | 8/0, 8/2 | stubs, straps, ring, rail ports |
| metal2, metal2_pin | 10/0, 10/2 | horizontal tracks and their ports |
| metal3, metal3_pin | 30/0, 30/2 | vertical joins |
| via1, via2 | 19/0, 29/0 | drawn by via_stack |
| psd | 14/0 | one pSD over each PMOS row |
| nwell | 31/0 | one NWell over each ntap ring and its contents |

## 3. Transistor row

camp.devices.row places one PCell instance per unit, left to right as its pattern reads, 0.42 um apart. Each unit gets a poly strap with one contact per finger and a Metal1 strap above the Activ. Letters name devices, and D marks a dummy, whose drain, gate, source and body all go to the rail of its type (vss for NMOS, vdd for PMOS). Units of different devices never share diffusion. The parameters are listed below.

| Parameter | Unit | Legal range |
|---|---|---|
| device | | nmos (sg13_lv_nmos), pmos (sg13_lv_pmos) |
| w | um | finger width, 0.15 to 100, multiple of 10 nm below 0.3 |
| l | um | 0.13 to 10 |
| fingers | | 1 or 2 per unit (source, drain, source with 2) |
| pattern | | letters, D for a dummy |
| flip | | mirrors the row so its gates face down |

route.track_block joins a row to horizontal Metal2 tracks, one per net. Every stub crosses the whole block, so all stubs of a block have one length, and a kit via joins each stub to its own track.

## 4. Guard ring

camp.guardring.ring draws four abutted tap PCells around an inner box with Metal1 over the whole ring. A ptap ring is tied to vss. An ntap ring is drawn in one NWell that also covers everything inside, and is tied to vdd. The parameters are listed below.

| Parameter | Unit | Legal range |
|---|---|---|
| kind | | ptap, ntap |
| inner | um | box on the 5 nm grid, positive width and height |
| width | um | 0.78 to 10 for ptap, 1.0 to 10 for ntap (NBL.a) |
| rows | | contact rows across the ring, 2 to 20 for ptap, 3 to 20 for ntap, in place of width |

The PCell fills the width with contacts, one more row for every 0.34 um, so rows sets the width to 0.34 rows + 0.10 um (at least the kit's minimum).

## 5. Differential pair

camp.diffpair draws a matched pair A, B with common source s, in one of the two styles below. Both take device, w, l, fingers and units (units per device), with a ring of the device's type 1 um outside the content.

| Style | Function | Pattern | Units per device |
|---|---|---|---|
| interdigitated | diffpair.interdigitated | one row, D ABBA ... ABBA D | even, 2 to 32 |
| common centroid | diffpair.centroid | ABBA ... over BAAB ..., dummies at every row end | multiple of 4, 4 to 32 |

The ports are given below.

| Port | Layer | Net |
|---|---|---|
| da, db | metal2 | drains of A and B |
| ga, gb | metal2 | gates of A and B |
| s | metal2 | common source |
| vss or vdd | metal1 | ring, dummies and body |

In the interdigitated pair the gate tracks lie above the row and the source and drain tracks below it. In the common-centroid pair the two rows face one shared source and drain block. The lower row reaches it on Metal1 stubs and the upper row on Metal3 stubs from a via band, because the columns of the two rows stand at the same x. The gate blocks lie above and below, and Metal3 joins ga on the left and gb on the right, so the A and B gate paths are mirror images.

## 6. Own check

`python3 -m camp.centroid GDS` reads a built pair, finds the gate net of each channel by connectivity from the labelled ga and gb tracks, and prints the channel centroid of A and of B, their offset and the pattern of each row. It fails when the offset exceeds its tolerance (0.01 um by default), when a given pattern differs, and when the GDS is missing or unreadable. `make centroid` runs it on every pair cell with the pattern that the cell must show.
