# CAMP library manual

## 1. Design

CAMP draws analog layouts for IHP SG13G2 with klayout.db. Every device is an instance of the kit's SG13_dev PCell (nmos, pmos, cmim, rppd, ptap1, ntap1, via_stack), placed with its parameters as strings, so LVS sees the kit's own device and parameters. A primitive is a function that draws into a Component, a klayout.db cell with named ports. A port holds a net name, a metal layer and a box in um. A block places primitives, joins their ports with route calls and labels its top-level ports on the metal's pin purpose.

Sizes are in um and must lie on the 5 nm grid. A finger under 0.3 um must also be a multiple of 10 nm, because the PCell otherwise draws a device without contacts. Every parameter is checked before anything is drawn, and a bad one raises ValueError with the parameter, its value and the legal range. A size off the grid, or a finger under 0.3 um off the 10 nm step, also names the nearest legal values below and above (`l = 0.132 um: off the grid, nearest legal values 0.13 um below and 0.135 um above; ...`), and a common-centroid pair's unit count is refused at once as no multiple of 4 with the nearest counts (`units = 6: ... needs a multiple of 4 from 4 to 32, nearest 4 or 8`).

## 2. Kit

camp.kit registers SG13_dev from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python, with its pycell4klayout-api on the path, and sets the layout's technology to sg13g2. A missing PDK_ROOT or kit folder raises RuntimeError naming the folder looked for. The layers that CAMP draws on are given below.

| Name | GDS layer | Use |
|---|---|---|
| activ | 1/0 | read from PCells only |
| gatpoly | 5/0 | gate contact straps |
| cont | 6/0 | gate contacts |
| metal1, metal1_pin | 8/0, 8/2 | stubs, straps, ring, rail ports |
| metal2, metal2_pin | 10/0, 10/2 | horizontal tracks and their ports |
| metal3, metal3_pin | 30/0, 30/2 | vertical joins, mirror risers |
| metal4, metal4_pin | 50/0, 50/2 | bottom plate exit of a cap_cmim array |
| metal5 | 67/0 | bottom plate straps |
| topmetal2, topmetal2_pin | 134/0, 134/2 | top plate straps and exit, dummy plates |
| via1, via2 and up | 19/0, 29/0, ... | drawn by via_stack |
| psd | 14/0 | one pSD over each PMOS row |
| nwell | 31/0 | one NWell over each ntap ring and its contents |

The kit's behaviour that camp.kit works around is given below.

| Hazard | What the kit does | What camp.kit does |
|---|---|---|
| library registration | SG13_dev is registered only when libs.tech/klayout/python and pycell4klayout-api/source/python are both on sys.path before `import sg13g2_pycell_lib` | puts both on sys.path first and raises RuntimeError naming the missing folder |
| shared temporary files | sg13g2_pycell_lib writes each preprocessed PCell module to a fixed name (such as bondpad_code_pre.py) under tempfile.gettempdir(), imports it and removes it, so two processes loading the kit at once remove each other's files and one fails with FileNotFoundError | points tempfile.tempdir at a private folder from tempfile.mkdtemp for the import alone, then restores it and removes the folder; tests/test_kit_race.py builds a cell in 8 processes at once, 5 rounds, on one shared temporary folder |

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

The PCell also centres its contacts along a side, so some side lengths leave the end contacts of a side piece closer than 0.18 um (Cnt.b) to the last row of the corner piece beside it. ring raises the top of the inner box by whole grid steps until they clear, and records the box it used in the component's info.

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

## 6. Mirror and trim array

camp.mirror.mirror draws a current mirror of one unit size with a reference leg R, whose drain is tied to the mirror gates at iref, and one or more output legs A, B and so on. Each leg is a number of units, and every unit is one PCell instance. The rows are stacked from the bottom in the order series switches (trim only), mirror devices and cascodes, and every row holds every leg in one pattern with a dummy at each end. A large mirror can be folded into several such groups of rows, each holding a share of every leg. Each row has its source and drain tracks below it and its gate tracks above it, on Metal2. A net that reaches more than one track block is joined by a Metal3 riser on the right of the rows. One guard ring of the device's type surrounds all rows, and the rail tracks and dummies are tied into it.

The parameters are listed below.

| Parameter | Unit | Legal range |
|---|---|---|
| device | | nmos, pmos |
| w, l | um | unit finger width and length, as for a transistor row |
| fingers | | 1 to 8 per unit |
| reference | | units of the reference leg, 0 to 16 |
| ratios | | output current over reference current for each output leg, 1 to 8 legs; ratio times reference must be a whole number of units |
| cascode | | True stacks a cascode unit on every leg, all gates on vcas |
| cascode_w, cascode_l | um | size of the cascode unit, required with cascode because it sets the overdrive and so the headroom of every leg |
| trim_bits | | None, or 1 to 6 for the binary-weighted trim array |
| switch_w, switch_l | um | size of the switch unit, by default w and 0.13 um |
| rows | | groups of rows, 1 to 8 |
| pattern | | the row's letters without dummies, one string per group, by default mirror-symmetric |
| report | | True prints the centroid offset of every leg |

All legs together hold 2 to 192 units. A trim width outside 1 to 6 bits, a ratio that gives a fraction of a unit, a group count outside 1 to 8, a pattern that does not hold exactly the legs' units and a cascode without its size raise ValueError naming the parameter, its value and the legal range.

With reference = 0 the mirror has no reference leg. Its diode is drawn in another block, iref is only the gate port, and each ratio counts units. The OTA's sink is drawn so, with M8 in the tail mirror as its diode.

With trim_bits = n the first output leg A is the base leg, and n trim legs of 1, 2, 4 ... 2^(n-1) units join its output. They are labelled 1, 2, 4, 8, S (16) and T (32) in the pattern, and bit k (port bk) switches the leg of 2^k units. Further output legs stay untrimmed and carry an always-on switch. Each trim leg has a series switch between its mirror source and the rail, gated directly by its bit, so a clear bit turns the leg off and no gate is left floating. The reference and base legs carry an always-on switch of the same unit size, so every leg sees the same source drop. An NMOS mirror's bits are active high and its always-on switches are gated by vdd. A PMOS mirror's bits are active low and its always-on switches are gated by vss. The output current at code c is (A + c) / R times the reference current.

The default pattern puts half of each leg's units on the left in an evenly spread order, the odd units in the middle with the reference at the centre, and the mirror image of the left half on the right. Every leg with an even number of units then has its centroid at the row's centre. A leg with an odd number of units keeps one unit in the middle block, so it is centred only when it is the reference and the other odd legs stand in equal numbers on both sides of it. Every other odd leg is off the centre. Such a mirror still builds, and component.info["centroid_offsets"] holds each leg's offset (dx, dy) in um from the reference leg's centroid, or from the centre of all mirror units when there is no reference leg. With report = True the offsets are printed, one line per leg.

The offsets of some single-row mirrors of 1/2 um units (pitch 3.10 um) are given below, as the primitive reports them.

| Reference | Outputs | Pattern | Offset of the output legs |
|---|---|---|---|
| 2 | 2 | RAAR | A 0 |
| 1 | 4 | AARAA | A 0 |
| 2 | 6 | ARAAAARA | A 0 |
| 1 | 3 | ARAA | A +2.067 um (2/3 pitch) |
| 1 | 3, trim 1, 2, 4 (mirror_trim) | 4A24AR142A4 | A -1.033 um, 1 +3.100 um, 2 and 4 0 |

With rows = n the units of each leg are shared out over n groups, with groups k and n - 1 - k given equal shares wherever the count allows. A unit left over goes to the middle group, or to the lighter of the two middle groups. Each group gets the default pattern of its share, and the upper half of the groups read it right to left, so a pair of groups shares one centroid in x. Between two groups a tap bar of the ring's kind runs across the ring and joins it on Metal1, so that no device stands more than 20 um from a tie (LU.a and LU.b). The offsets in y that remain come from groups with unequal numbers of tracks.

The ports are given below.

| Port | Layer | Net |
|---|---|---|
| iref | metal2 | reference input, drain of the reference leg and mirror gates |
| out, or out1, out2, ... | metal2 | outputs, one per output leg |
| vcas | metal2 | cascode gates (cascode only) |
| b0, b1, ... | metal2 | trim bits, bk for the leg of 2^k units (trim only) |
| vdd (NMOS) or vss (PMOS) | metal2 | gates of the always-on switches (trim only) |
| vss (NMOS) or vdd (PMOS) | metal1 | rail, ring, dummies and body |

camp.mirror.stack draws any rows of units in one ring with the same tracks, risers and dummies. Each row is given as (kind, w, l, pattern, nets), where nets maps each letter of the pattern to its gate, drain and source. Every net gets a port on its lowest track, and the rail of the device's type is the ring. The OTA draws its input cascodes, second stage and bias branches with it. A pattern with a letter that has no nets, or with D (kept for the dummies), raises ValueError.

## 7. Capacitor array

camp.capacitor.cmim_array places square cap_cmim units in a grid of rows by columns with one ring of dummy units around it. Every site holds a unit, and an inner site that is not active holds a dummy like those of the ring, so every active unit sees the same neighbours. The active units are taken about the centre of the grid, nearest first. Where only part of a set of sites at one distance is needed, the sites are taken in pairs that are point-symmetric about the centre, so the active units' centroid is the centre of the grid whenever the count allows it. They must form one block whose lowest row holds two neighbours, and every dummy must reach the ring through other dummies. Units stand 1.8 um apart, so the Metal5 bottom plates, which reach 0.6 um beyond each MIM, keep 0.6 um between them.

The kit's TopMetal1 plate must stay inside its MIM, because TopMetal1 beside a MIM must keep 0.6 um from it (MIM.e). The top plates are therefore joined one level up. Every unit carries a TopVia2 stack on its plate, and TopMetal2 straps join the active units and, apart, the dummies. The bottom plates are joined by Metal5 straps across the gaps. The top plate leaves on TopMetal2 and the bottom plate on Metal4, both from the gap between the two middle units of the lowest active row, straight down through the gap between two dummies of every row below the lowest active one. The TopVia2 stacks of those dummies are moved away from the exit to keep TM2.b, and their TopMetal2 link is left out. The dummy top and bottom plates meet in a Metal5 to TopMetal2 stack 3 um left of the ring.

The parameters are listed below.

| Parameter | Unit | Legal range |
|---|---|---|
| unit | um | side of a unit, 5 to 75 on the 5 nm grid |
| rows, columns | | inner grid, 1 to 16 each |
| active | | active units, 2 to rows x columns, by default all; the other inner sites hold dummies |

The ports are given below, in the order of the schematic.

| Port | Layer | Net |
|---|---|---|
| top | topmetal2 | top plates of the active units |
| bottom | metal4 | bottom plates of the active units |
| vss | topmetal2 | both plates of every dummy |

Arrays of 3 x 4 sites with 2 active units, 4 x 6 with 8 and 5 x 5 with 9, built by tests/test_passives.py, pass `python3 -m camp.rules`, and the same arrays passed the kit's KLayout DRC deck (ihp-sg13g2.drc) run on them directly. No test cell with inner dummies is signed off yet.

### 7.1 Interleaved pair

camp.capacitor.cmim_pair draws two matched capacitors A and B whose units share one grid, for the oscillator's timing capacitors C1 and C2. Every inner site holds a unit of A or B, so the array has no inner dummies, and one ring of dummy units surrounds the grid as in cmim_array. The pattern is given row by row from the bottom and defaults to a checkerboard (ABAB over BABA). A and B must each have their centroid at the centre of the grid, which the checkerboard gives when rows and columns are both even.

Every row carries a TopMetal2 track and a Metal4 track for each capacitor, those of A 2 um below the row's centre line and those of B 2 um above it. Each unit's top plate reaches its TopMetal2 track through a TopVia2 stack, and its bottom plate reaches its Metal4 track through a 2 x 2 Via4 stack under the MIM, so the units of one capacitor need not touch. A's tracks end on a spine in the gap left of the first column, which leaves through the bottom of the ring, and B's tracks end on a spine in the gap right of the last column, which leaves through the top. The routing of B is therefore that of A turned by 180 degrees. Each exit cuts the dummies' TopMetal2 ring, so the dummy top plates form two arcs, and each arc has its own Metal5 to TopMetal2 stack 3 um outside the ring, at the lower left and the upper right corner. The dummies' Metal5 straps run all round the ring and join both stacks to the vss port on the lower left one.

Two tracks of 2 um at 2 um spacing in each row (TM2.a, TM2.b) and a spine that keeps 2 um from the pads beside it set the smallest unit at 2 x (2 + 2) - 1.8 = 6.2 um. Because the top plates can be joined on TopMetal2 alone (TopMetal1 must keep 0.6 um from a MIM, MIM.e), the tracks of a third capacitor would have to cross those of A or B, so the pair holds exactly two.

The parameters are listed below.

| Parameter | Unit | Legal range |
|---|---|---|
| unit | um | side of a unit, 6.2 to 75 on the 5 nm grid |
| rows, columns | | inner grid, 2 to 16 each |
| pattern | | rows of the letters A and B, bottom row first, both letters present and each centred on the grid; by default the checkerboard |

A pattern of one letter, a third letter, a row of the wrong length and a pattern whose centroids are off the centre raise ValueError naming pattern, as an odd side does with the default checkerboard.

The ports are given below, in the order of the schematic.

| Port | Layer | Net |
|---|---|---|
| top_a | topmetal2 | top plates of A, below the ring |
| bottom_a | metal4 | bottom plates of A, below the ring |
| top_b | topmetal2 | top plates of B, above the ring |
| bottom_b | metal4 | bottom plates of B, above the ring |
| vss | topmetal2 | both plates of every dummy |

camp.rules checks the pair by site as it checks cmim_array (section 9) and needs no rule of its own. Pairs of 4 x 4, 2 x 2 and 2 x 6 inner sites pass it in tests/test_rules.py, and a pair with one ring unit removed or with the upper right stack removed fails it.

## 8. Resistor segment

camp.resistor.rppd_segment places rppd strips side by side, 1 um apart, and joins them in series with Metal1 straps across their end pads, alternately at the top and the bottom. A dummy strip stands at each side with both ends on vss. A ptap ring on vss surrounds the segment, so the resistors' substrate terminal is vss. The chain starts at a, on the bottom pad of the first strip, and ends at b, on the top pad of the last strip for an odd count and the bottom pad for an even one.

The parameters are listed below.

| Parameter | Unit | Legal range |
|---|---|---|
| w | um | strip width, 0.5 to 20 (Rppd.a) |
| l | um | strip length, 0.5 to 200 |
| segments | | strips in series, 1 to 32 |

The ports are a and b on metal1 and vss on the ring's Metal1.

## 9. Own checks

`python3 -m camp.centroid GDS` reads a built pair, finds the gate net of each channel by connectivity from the labelled ga and gb tracks, and prints the channel centroid of A and of B, their offset and the pattern of each row. It fails when the offset exceeds its tolerance (0.01 um by default), when a given pattern differs, and when the GDS is missing or unreadable. `make centroid` runs it on every pair cell with the pattern that the cell must show.

`python3 -m camp.rules GDS ...` checks that every transistor and every rppd body lies inside a closed tap ring. A gate's type is read from NWell and pSD together: outside NWell without pSD it is an NMOS and must lie in a hole of the merged ptap region, inside NWell under pSD it is a PMOS and must lie in a hole of the merged ntap region, and any other gate is a gate_type violation. An rppd body (GatPoly or PolyRes under pSD and SalBlock, away from nSD, as the kit's deck finds it) must lie in a ptap ring like an NMOS gate. A gap of one grid step opens a ring. Before the hole test the taps are opened by half of the kit's least Activ width (Act.a, 0.15 um, read from the kit's rule values), so a sliver narrower than that does not close a ring. The cmim array's dummy ring is no tap ring, because its units stand 1.8 um apart, so it is checked by site: the MIM units must have one size and fill every site of one grid and its perimeter, and each perimeter unit must have both plates on the net labelled vss. Each violation is printed with its position in um. The exit code is 0 when clean, 1 on a violation, and 2 when a GDS is missing or unreadable, has no single top cell, or when the kit's layer map cannot be read. `make rules` runs it on every built layout.

The tie check of `camp.rules` follows each closed tap ring from the Metal1 on its contacts, and each Metal4 to TopMetal2 strap on vdd or vss, through Metal1 to TopMetal2 and their vias alone (never the substrate, a well or a MIM plate) to a pin labelled with its rail, vss for a ptap ring and vdd for an ntap ring, and reports tie when no such way exists and tie_cuts when every way has a via step of a single cut, where a MIM plate and a via pad reaching no more than 1 um beyond its cuts count as no strap.

`camp.rules` also measures two of the kit's rules that its DRC deck holds, so the margin of each is printed where the deck gives only pass or fail. The deck, which signoff runs in its drc check, stays the sign-off of both. Each rule's limits are read from the kit's rule values (LU_b, M1_e, M1_f, Mn_e, Mn_f and TM2_bR with their _w and _cr keys), and a value past a limit is a violation, so `make test` fails on it.

- lu_b follows LU.b of feol/7_2_latchup.drc with the derivations of ihp-sg13g2.drc. N+ outside a well is Activ less pSD and nSD:block, inside pwell, where pwell is the layout's extent less PWell:block, NWell and the edge of DigiSub. A substrate tie is Activ under pSD inside pwell, with or without Cont, as the deck has it. The check gives the Euclidean distance from the farthest point of N+ to the nearest tie, found by growing the ties by a disc of 512 sides until they cover the N+ and then measuring the last uncovered corners exactly, so the figure is good to 1 nm. The deck flags only an N+ polygon that lies wholly beyond 20 um of every tie, so camp.rules is the stricter, in line with the rule's text ("any portion of N+Activ").
- wide_metal follows M1.e and M1.f (beol/5_16_metal1.drc), Mn.e and Mn.f on Metal2 to Metal5 (beol/5_17_metaln.drc) and TM2.bR (beol/5_25_topmetal2.drc). A wide line is the metal sized down and up by half the class's width, so it must be wider than that width (0.3 um, 0.39 um, 10 um or 5 um). The space is the Euclidean distance from any metal edge to a wide line's edge, over a parallel run that is the two edges' projection on each other and must be more than the class's run (1, 10 or 50 um). TopMetal2 under the inductor layer is left out, as in the deck. Spaces are looked for up to 20 times the limit, and a class with a wide line but no space within that reach prints "no space under" the reach.

For every GDS it prints a figure line for lu_b with the largest distance and its place, and one for every class that holds a wide line with its least space, its place, the wide line's width there and the run, each against its limit. The verdict line then adds one figure per rule: the largest N+ to tie distance, and the wide-line space with the least margin over its limit.

The margins of the built cells are given below, from `make rules` (`python3 -m camp.rules` on every GDS in build/gds) on the layouts built from this commit. Only the classes M1.e and M2.e to M5.e hold wide lines in these cells. A dash means the cell holds no N+ outside a well or no wide line.

| Cell | Largest N+ to tie (um), at (um) | LU.b margin (um) | Least space beside a wide line (um) | Wide line width / run (um) | Margin (um) |
|---|---|---|---|---|---|
| dp_interdigitated_n | 3.180 at (21.900, 0.380) | 16.820 | M1.e 3.690 | 0.500 / 1.245 | 3.470 |
| dp_interdigitated_p | - | - | M1.e 3.320 | 0.840 / 1.245 | 3.100 |
| dp_centroid_n | 8.060 at (17.210, 8.100) | 11.940 | M1.e 2.290 | 0.600 / 1.690 | 2.070 |
| dp_centroid_p | - | - | M1.e 2.230 | 0.940 / 1.380 | 2.010 |
| mirror_trim | 10.620 at (37.380, 13.860) | 9.380 | M1.e 1.210 | 0.500 / 1.180 | 0.990 |
| mirror_cascode | 3.960 at (10.780, 6.660) | 16.040 | M1.e 1.210 | 0.500 / 1.180 | 0.990 |
| mirror_load_p | - | - | M1.e 1.460 | 0.840 / 2.180 | 1.240 |
| mirror_trim6 | - | - | M1.e 1.460 | 0.840 / 2.180 | 1.240 |
| inv | 2.330 at (1.635, 1.330) | 17.670 | M1.e 1.460 | 0.840 / 1.180 | 1.240 |
| nand2 | 3.040 at (2.460, 2.180) | 16.960 | M1.e 1.210 | 0.500 / 1.180 | 0.990 |
| cmim_array_cc | - | - | M4.e, M5.e: none under 4.8 | - | over 4.56 |
| cmim_array_small | - | - | M4.e, M5.e: none under 4.8 | - | over 4.56 |
| cmim_pair | - | - | M4.e, M5.e: none under 4.8 | - | over 4.56 |
| rppd_segment_rz | - | - | M1.e 1.270 | 0.600 / 2.960 | 1.050 |
| rppd_segment_small | - | - | M1.e 1.270 | 0.600 / 1.960 | 1.050 |
| ota | 8.660 at (145.650, 13.870) | 11.340 | M2.e 0.400 (M1.e 1.210; M3.e to M5.e none under 4.8) | 0.500 / 28.050 | 0.160 |

Each figure of the two rules is compared with a hand measurement of a small drawn case in tests/test_rules.py, and each rule has cases just past and just inside its limit (20.01 and 19.99 um; 0.215 and 0.22 um; 0.235 and 0.24 um; 0.595 and 0.6 um; 4.995 and 5.0 um), a run just under 1 um, a line just under the wide width and a missing or garbled GDS.

A cell script in cells/ declares the further checks it needs in a comment line that the Makefile reads, so a new cell is one script and one schematic, plus its name in the cells list of signoff/camp.toml, which signoff reads and tests/test_makefile.py holds to the scripts. Every script is built by `make layouts` and checked by `make rules`, and a pair cell names its pattern for `make centroid`:

```
# check centroid: DBAABD DABBAD
```

`make cells` lists every cell with its checks.

## 10. Mirror test cells

The mirror test cells are measured by the trim and mirror benches on the netlists that signoff extracts with parasitics = "rc". Both benches feed 10 uA into iref, hold out at vdd/2 and bias vcas at 0.8 V from an ideal bench source. A probe deck of the same device sizes with two fingers per unit, run in ngspice on the schematic, gave a 1:4 ratio error under 0.3 % at tt, ss_cold and ff_hot with vcas at 0.8 V. The error passed 0.5 % with vcas at 0.7 V at ss_cold, where the mirror devices leave saturation, and at 0.9 V at ff_hot, where the reference cascode does.

The output current of mirror_trim at each code is given below, from the down sweep of `signoff run signoff/camp.toml` (signoff 1.6c, in `make test`). The up sweep gave the same currents at every code.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | dnl_abs_lsb | Worst step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 29.87 | 39.87 | 49.82 | 59.82 | 69.59 | 79.59 | 89.55 | 99.55 | 0.018 | 3 to 4 |
| ss_cold | 29.80 | 39.78 | 49.72 | 59.70 | 69.42 | 79.40 | 89.34 | 99.32 | 0.021 | 3 to 4 |
| ff_hot | 29.99 | 40.01 | 50.00 | 60.01 | 69.85 | 79.87 | 89.86 | 99.87 | 0.014 | 3 to 4 |

Currents are in uA and the limit of dnl_abs_lsb is 0.5 LSB. The same bench on the schematic gave at most 4e-5 LSB, so the extracted step error at the 4-unit leg comes from the wiring. As a hand check, the tt currents give an LSB of (99.549 - 29.868) / 7 = 9.954 uA and a step from code 3 to 4 of 9.773 uA, which is a DNL of -0.0183 LSB, as the post script printed.

The ratio of mirror_cascode is given below from the same run. The limit of ratio_error_pct is 2 %.

| Corner | Iout (uA) | Ratio | ratio_error_pct |
|---|---|---|---|
| tt | 40.001 | 4.0001 | 0.002 |
| ss_cold | 39.942 | 3.9942 | 0.145 |
| ff_hot | 40.105 | 4.0105 | 0.261 |

Mismatch is not part of the locked rows. It was run once at tt with 100 samples by `signoff sim signoff/camp.toml trim --corner tt --samples 100` and the same for the mirror bench, which is not a sign-off. The trim DNL stayed between 0.004 and 0.120 LSB (sigma 0.024 LSB). The 1:4 ratio had a sigma of 1.6 % and its error reached 4.1 % in the worst sample, because the reference is one unit of 1/2 um. A mirror that must hold its ratio under mismatch needs a larger reference leg.

mirror_trim6 is the oscillator's 6-bit charging mirror: a PMOS mirror with a reference leg of 2 units, a base leg of 98 units and trim legs of 1 to 32 units, each unit 2/5 um with a 2/0.13 um switch, in 4 groups of rows. It measures 277.0 x 86.6 um (23975 um2). The unit is sized for DR-28 (a 3-sigma DNL of at most 0.5 LSB at the MSB step, code 31 to 32), where 63 units change sides, so the unit's current mismatch must stay near 0.5 / (3 x sqrt(63)) = 2.1 %. A first unit of 2/4 um gave a 3-sigma of 0.466 LSB about a sample mean of +0.044 LSB (0.510 LSB in all) in the mismatch run described below, so the length was raised to 5 um. The 4 groups keep the cell at about 3:1 instead of one row over 800 um long, and the tap bars between them keep every PMOS within 20 um of an ntap (LU.a), which failed with no bars.

The trim6 bench feeds 55 nA out of iref, about the unit current of the oscillator's charging mirror (3.6 uA over 130 units), holds out at vdd/2 and steps the code from 63 down to 0 and back. A clear bit leaves its leg's source node held by leakage alone, so an operating point that starts from the previous code's solution can keep that node where the leg was on. In the .ci/run of commit 69014b0 the up sweep read 16 nA above the down sweep at codes 34 to 37 and gave 0.588 LSB at ss_cold, against 0.020 LSB on the same layout in an earlier run. The bench therefore resets the circuit before every code and solves its operating point from the start, with rshunt of 1 Tohm set again after each reset (ngspice drops the option on reset, which a probe deck confirmed). The up and down sweeps then give exactly the same current at every code, and hysteresis_pct_lsb reads 0. A larger rshunt was no remedy, because 10 Gohm moved code 0 from 2.71 to 3.86 uA through the extracted gate net's leakage against 55 nA per unit.

The figures below are from the extracted netlist of `signoff run signoff/camp.toml -j 2` (signoff 1.6c, on commit 2c3aeb5), where the own row trim6_dnl holds dnl_abs_lsb at 0.5 LSB, the limit of the locked 3-bit row. INL is taken from the line through codes 0 and 63.

| Corner | Code 0 (uA) | Code 63 (uA) | LSB (nA) | dnl_abs_lsb | inl_abs_lsb | Worst step |
|---|---|---|---|---|---|---|
| tt | 2.7198 | 4.4644 | 27.69 | 0.0170 | 0.024 | 31 to 32 |
| ss_cold | 2.7075 | 4.4496 | 27.65 | 0.0203 | 0.019 | 31 to 32 |
| ff_hot | 3.2391 | 4.5065 | 20.12 | 0.0183 | 0.037 | 31 to 32 |

The bench was run twice on that commit, first by `signoff sim signoff/camp.toml trim6 --corner tt,ss_cold,ff_hot` and then within the sign-off run. dnl_abs_lsb read 0.017038, 0.020334 and 0.018158 LSB in the first run and 0.016979, 0.020334 and 0.018266 LSB in the second. The currents differ by at most 4.3 pA (1.6e-4 LSB) between the runs, because each run extracts the cell again and the extraction connects the devices to other pieces of the out net's RC network from run to run, with the same resistor and capacitor values. The ngspice decks of the second run, run again alone at tt and ss_cold, printed exactly the same currents as in that run. A third run, `signoff run signoff/camp.toml -j 2` on commit e25e028 with the same bench, gave 0.017042, 0.020314 and 0.018208 LSB.

As a hand check, the tt currents give an LSB of (4.46439 - 2.71978) / 63 = 27.692 nA, and code 31 at 3.57889 uA lies (3.57889 - 2.71978) / 0.027692 - 31 = +0.024 LSB off the line through codes 0 and 63, as the post script printed. At ff_hot code 0 carries 3.24 uA against 49 x 55 nA = 2.70 uA and the LSB falls by 27 %, because the 63 units of open switches (2/0.13 um each) leak about 0.54 uA at 125 C. The DNL stays small because every leg leaks in proportion to its width, but the oscillator's trim span at hot is that much smaller.

Mismatch was run at tt with 30 fixed-seed samples on the schematic by `signoff sim signoff/camp.toml trim6 --schematic --corner tt --samples 30` on commit 2c3aeb5, which is not a sign-off. The DNL at the MSB step (code 31 to 32) is given below over the samples.

| Figure | Value |
|---|---|
| mean | +0.039 LSB |
| sigma | 0.134 LSB |
| 3 sigma | 0.401 LSB |
| mean plus 3 sigma | 0.440 LSB |
| range over the samples | -0.180 to +0.360 LSB |

The 3-sigma DNL is within the 0.5 LSB of DR-28. The largest DNL of any step in a sample was 0.360 LSB and the largest INL 0.199 LSB, and every sample gave the same current in both sweeps. The same run on commit d79e5aa, before the bench reset the circuit, gave the same figures, so the state that the old bench kept did not show on the schematic.

## 11. Passive test cells

The passive test cells are measured on their extracted netlists (parasitics = "rc") by two benches. The cap bench drives both top plates with 1 V AC at 1 MHz and reads each bottom plate current through a sense source, so the capacitance is the imaginary part of that current over 2 pi f. The res bench holds 0.1 V across each segment and reads the current at b. The hand values below use the kit's figures. A cap_cmim unit gives 1.5 fF/um2 of area plus 0.04 fF/um of perimeter (the kit model's CJSW). An rppd strip gives 260 ohm/sq plus 35 ohm um / w at each contact end.

The figures at tt are given below, from `signoff run signoff/camp.toml` (signoff 1.6c, in `make test`) and from `signoff sim signoff/camp.toml cap --schematic` and `res --schematic` for the schematics.

| Cell | Drawn | Hand value | Schematic, tt | Extracted, tt | Extracted, ss_cold | Extracted, ff_hot |
|---|---|---|---|---|---|---|
| cmim_array_cc | 16 units of 5.5 x 5.5 um | 0.740 pF | 0.740 pF | 0.750 pF | 0.822 pF | 0.677 pF |
| cmim_array_small | 4 units of 5 x 5 um | 153.2 fF | 153.2 fF | 155.6 fF | 170.6 fF | 140.7 fF |
| rppd_segment_rz | 4 strips of 1 x 4.9 um | 5.38 kohm | 5.32 kohm | 5.32 kohm | 5.79 kohm | 4.89 kohm |
| rppd_segment_small | 3 strips of 0.5 x 2 um | 3.54 kohm | 3.47 kohm | 3.50 kohm | 3.80 kohm | 3.22 kohm |

Each cmim hand value is the area term 16 x 30.25 um2 x 1.5 fF/um2 = 0.726 pF (or 4 x 25 um2 x 1.5 fF/um2 = 150 fF) plus the perimeter term. Each rppd hand value is segments x (260 ohm x l / w + 2 x 35 ohm um / w). The schematic matches the hand value of the arrays to 0.1 %, and the extracted arrays read 1 to 2 % above it, from the wiring and straps over the plates. The rppd schematic reads 1 to 2 % under the hand value, which leaves out the model's width correction. The ss_cold and ff_hot columns hold the wcs and bcs passive corners with temperature. cmim_array_cc and rppd_segment_rz are drawn as the OTA's Cc and Rz, and the own rows of signoff/camp.toml hold each within 15 % of the sizing's hand value at every corner (0.629 to 0.851 pF and 4.57 to 6.18 kohm). All four cells pass drc, lvs and pex with parasitics = "rc", so none needed "c".

### 11.1 Interleaved pair

cmim_pair is drawn as the oscillator's timing capacitors C1 and C2 (0.466 pF each in its datasheet): 8 units of 6.2 x 6.2 um per capacitor, the smallest unit that the pair allows, in ABAB over BABA, inside one dummy ring. It measures 54.2 x 53.4 um (2894 um2) with its exits and ties. The hand value of each capacitor is 8 x (38.44 um2 x 1.5 fF/um2 + 24.8 um x 0.04 fF/um) = 0.469 pF.

The pair bench (cells/xschem/tb_pair.sch) drives one top plate with 1 V AC at 1 MHz while the other top plate, vss and both bottom plates are at ground, each bottom plate through its own sense source. It reads each capacitor from its own bottom plate current in two AC runs, so the coupling between the two capacitors is left out of both, and `python3 -m camp.pairbench` gives the ratio error as the difference over the mean, 200 |C_A - C_B| / (C_A + C_B) in %. The figures below are from the extracted netlist (parasitics = "rc") of `signoff run signoff/camp.toml -j 2` (signoff 1.6c, on commit 2c3aeb5).

| Corner | C_A (pF) | C_B (pF) | ratio_error_pct |
|---|---|---|---|
| tt | 0.47414 | 0.47407 | 0.014 |
| ss_cold | 0.52015 | 0.52008 | 0.013 |
| ff_hot | 0.42817 | 0.42810 | 0.016 |

Each capacitor reads 1.0 % above the hand value at tt, from the tracks and straps over and under its plates. The own row pair_ratio_error holds the ratio error at 1 % at every corner. In the oscillator C1 and C2 each set one half period, so a ratio error e makes the two halves differ by e, and 1 % is the largest trim step that the sizing allows (architecture section 10.3). It moves the duty cycle by about 0.25 %, within the duty_cycle row's 45 to 55 %. Mismatch was run at tt with 30 fixed-seed samples on the extracted netlist by `signoff sim signoff/camp.toml pair --corner tt --samples 30` on commit 2c3aeb5, which is not a sign-off. The ratio C_A / C_B had a sigma of 0.078 %, so its 3 sigma is 0.23 %, and the largest ratio error of a sample was 0.155 %. Only the 4 x 4 test cell has been through the kit's DRC deck, while the 2 x 2 and 2 x 6 pairs of the tests have been through camp.rules alone.

## 12. Logic cells

camp.logic draws static CMOS gates from the kit's nmos and pmos PCells, for the oscillator's latch and clk driver. No kit standard cell is used. The NMOS devices stand in one row inside a ptap ring on vss, and the PMOS devices in one row inside an ntap ring on vdd, 1 um above the NMOS ring. Both rows are drawn by camp.mirror.stack, so each unit has a dummy at each row end with every terminal on the rail, and its drain, source and gate tracks on Metal2. Both rows start at the same x and have units of one width, so their columns line up. The inputs and y leave each row on a Metal2 track and are joined on Metal3 risers right of both rings. Each tap ring is its own rail port, so it reaches its labelled pin on Metal1 with no via.

The gates are listed below.

| Gate | Function | Pull-down | Pull-up |
|---|---|---|---|
| logic.inverter | y = not a | one NMOS | one PMOS |
| logic.nand2 | y = not (a and b) | NMOS a (at y) in series with NMOS b (at vss), joined by net x | PMOS a and b in parallel |

The parameters are listed below. Both gates take the same ones.

| Parameter | Unit | Legal range |
|---|---|---|
| wn, wp | um | finger width of every NMOS and every PMOS, 0.15 to 100 on the 5 nm grid, a multiple of 10 nm below 0.3 |
| l | um | 0.13 to 10 |
| fingers | | 1 to 8 per device |

The ports are given below.

| Port | Layer | Net |
|---|---|---|
| a, b | metal2 | inputs (b on nand2 only), on the NMOS row's gate track |
| y | metal2 | output, on the NMOS row's drain track |
| vss | metal1 | ptap ring, NMOS body and dummies |
| vdd | metal1 | ntap ring, PMOS body and dummies |

The test cells below are built by cells/inv.py and cells/nand2.py, each beside a hand-written SPICE schematic.

| Cell | NMOS w / l (um) | PMOS w / l (um) | Area (um2) |
|---|---|---|---|
| inv | 0.5 / 0.13 | 1.0 / 0.13 | 145.0 (9.72 x 14.92 um) |
| nand2 | 1.0 / 0.13, two in series | 1.0 / 0.13, two in parallel | 199.4 (11.55 x 17.26 um) |

The logic bench (cells/xschem/tb_logic.sch) drives a of both cells from v(vdd) times a 0/1 selector, holds b of nand2 at vdd and loads each output with 20 fF. A dc sweep gives the switching threshold (vm, where y meets a), and a transient with 10 ps input edges gives the delays from a to y at half the supply. The figures below are from the extracted netlists of `signoff run signoff/camp.toml` (signoff 1.6c, run on commit d79e5aa). Delays are in ps.

| Corner | vm inv (V) | vm nand2 (V) | inv t_phl | inv t_plh | nand2 t_phl | nand2 t_plh | delay_max_ps |
|---|---|---|---|---|---|---|---|
| tt | 0.6214 | 0.5890 | 97.3 | 89.3 | 89.7 | 94.4 | 97.3 |
| ss_cold | 0.5498 | 0.5313 | 153.3 | 132.9 | 140.2 | 140.2 | 153.3 |
| ff_hot | 0.6917 | 0.6510 | 77.7 | 63.5 | 73.8 | 67.4 | 77.7 |

The own row logic_delay holds delay_max_ps, the slowest of the four edges, at 250 ps at every corner. Each half period of the oscillator holds two gate delays of its latch, and 2 x 250 ps stays within the 0.5 ns by which the comparator's delay may change (DR-24). The extracted delays read about 21 % above the schematic (80.3, 126.3 and 64.4 ps for inv t_phl at tt, ss_cold and ff_hot), from the parasitics that extraction adds.

tests/test_logic.py holds the inverter at tt on its schematic against a hand estimate and a second simulation. The delay to half swing is estimated as t = C_L (vdd / 2) / I, where I is the mean of the device's drain current with its gate at vdd and its drain at vdd and at vdd / 2, each from an ngspice operating point of the device alone. For the NMOS (0.5/0.13 um) these are 191.4 and 165.4 uA, so t_phl = 20 fF x 0.6 V / 178.4 uA = 67.3 ps against 80.3 ps on the schematic bench. For the PMOS (1.0/0.13 um) they are 211.5 and 173.1 uA, so t_plh = 62.4 ps against 73.4 ps. The estimate leaves out the gate's own drain and Miller charge and the input edge, and the test holds the bench to 0.9 to 1.5 times the estimate. The same test with the PMOS widened to 3 um gives t_plh 30.4 ps against 21.3 ps, so a swapped edge would miss by a factor of 3. The switching threshold is compared with the crossing of the NMOS and PMOS currents, each with its gate tied to its drain at v, which is the same point without feedback (0.6213 V in both, to 5 mV).
