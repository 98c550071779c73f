# PAMPA: LGAD timing front end on IHP SG13G2

PAMPA is the charge-sensitive front end of a timing channel for a space-borne LGAD tracker, on the open IHP SG13G2 kit. The input device is an npn13G2. Its feedback combines cap_cmim and lv PMOS capacitors whose floating wells switch in as the output swings, so that 45 fC to 16 pC fit in one range. A reset path, an RC-CR shaper with shaping times of 10, 15, 25 and 45 ns, and a beta-multiplier bias with start-up and power-down complete the channel. Every cell of the channel is drawn by our own Magic generators in primitives/, and no kit macro or standard cell is used.

Release 1 is the primitive library. All ten families are built: nmos and pmos current mirrors (interdigitated, with dummies at both ends, in a substrate or n-well ring), the common-centroid pair, the npn13G2 pair, the switch family, the cap_cmim array, the tapped rppd string, the MOS-capacitor array and the two ring families on their own. Each family has three parameter sets in primitives/FAMILY.sets, so 30 cells are built.

## Getting started

On a fresh machine with the tools below, two commands do everything:

```
make          # draws every primitive and the channel's cells into build/primitives, and writes the channel schematic
make test     # unit tests, our own checks, and signoff on each configuration
```

`make -j` is safe, because every cell, check and simulation runs in its own folder. CI runs `bash .ci/run`, which installs the Debian packages, checks that the other tools are present, runs `make test` stage by stage with the time of each, and prints the open list.

CI must end within 60 minutes on a machine with two cores. A fresh clone at commit 445b139, run as CI runs it but pinned to two cores (`taskset -c 0,1 bash .ci/run` with an empty HOME and shared/ beside it), was green in 3581 s, 19 s inside that limit:

| Stage | Time on two cores (s) |
|---|---|
| install, tools | 6 |
| build | 75 |
| unit | 787 |
| klvs | 219 |
| ringnet, ringcheck | 4 |
| signoff | 162 |
| signoff-frontend | 819 |
| nqs | 381 |
| well-junction | 1128 |
| total | 3581 |

That leaves no room for the rest of the channel. The unit stage runs its suites one after another, and the well-junction stage took the longest.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs but does not contain. `make signoff` runs `signoff run signoff/primitives.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which also names every cell, bench and fault of the specification that is not built yet. `make signoff-frontend` runs `signoff run signoff/frontend.toml` on the channel, which is the CSA on schematic for now. The channel has no layout yet, so signoff judges every row on the schematic as the item ROW/schematic, and drc, lvs and pex are N/A. Their rows and the channel's fault rows are off the open list until the layout and the faults exist, and come back with them.

The locked files under signoff/ are copies of the project's lock and are never edited. They are refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project root, and `signoff lock` compares them.

### Release 1

All 30 primitive cells are built. In signoff they pass drc and pex, every binding primitive row is met at the five corners, and both ring faults are caught. The kit's KLayout LVS matches all 30, and the ring check closes every listed ring. Release 1 is still not cut. `signoff run signoff/primitives.toml --release` at commit 69184de ended in SIGNOFF FAIL, with lvs at 24 of 30: the six ring cells are refused because their schematic holds no device, signoff taking the rings' ptap1 and ntap1 ties as wires. Those six stand under the two 'tool:' rows of signoff/pending, with checks/ringnet.tcl and the kit's KLayout LVS in their place, and a release needs the list free of them.

## Primitive cells

| Family | Cells | Ports | Parameters |
|---|---|---|---|
| nmos mirror | nmos_mirror_a, _b, _c | in, out, VSS | W and L per finger, reference fingers, ratio, design current |
| pmos mirror | pmos_mirror_a, _b, _c | in, out, VDD | the same |
| common-centroid pair | cc_pair_a, _b, _c | da, ga, db, gb, s, body | device, W and L per finger, fingers of each side, design current of each side |
| substrate ring | sub_ring_a, _b, _c | ring | inner width and height, ring width |
| n-well ring | nwell_ring_a, _b, _c | ring | the same |
| npn13G2 pair | npn_pair_a, _b, _c | ca, ba, ea, cb, bb, eb, sub | emitters of each device (nx), arrangement of the devices in the row, collector current of each emitter |
| switch | switch_a, _b, _c | by kind, in the table below | kind (nmos, tgate, inverter), W of each nmos and pmos finger, L, fingers of each device |
| MOS-capacitor array | moscap_array_a, _b, _c | g, c, w | W and L of each unit, number of units |
| rppd string | rppd_string_a, _b, _c | a, t1 to tn, b, sub | segment width and length, segments, taps |
| cap_cmim array | cmim_array_a, _b, _c | t1, b1, t2, b2, ... and dum | unit w and l, active rows and columns, units of each group |

`tclsh primitives/build.tcl FAMILY SET FOLDER` draws one cell in Magic and writes CELL.mag, CELL.gds and CELL.spice, the last written from the parameters and never extracted. A parameter set outside the kit's ranges (W or L under the minimum, a ratio of 0, an unknown device, a kit other than ihp-sg13g2) is refused with a message and nothing is written. A cell with Magic DRC errors is not written either.

Each size parameter has its own grid, and a value off it is refused with a message that names the grid.

| Parameters | Grid | Why |
|---|---|---|
| W and L of mirrors, pairs, switches (wn, wp, l), MOS-capacitor arrays, rppd strings and cap_cmim units | 0.01 um | Magic's sg13g2 generators centre each device on its half width, so a size between two 0.01 um steps comes out 5 nm larger |
| width, height and ring of the two ring families | 0.005 um | the ring is drawn by our own code, with its contact strip's inset rounded down to the 5 nm grid |

A sampled W of 5.495 um, for example, is refused, and 5.49 um is drawn. The contact strip of a ring is 0.16 um wide on every side for every accepted ring width. A ring 1.155 um wide has its strip 0.495 um inside the outer edge and 0.5 um inside the inner one. Earlier the half-step inset was rounded on each side apart, and one side's strip came out 5 nm narrower than a cut, so that side had no contact except at its corners. tests/sampled.test builds eleven sets that were drawn at random inside the old ranges (tests/cases/sampled.sets): the six size cases are refused with the grid message, their neighbours on the 0.01 um grid are drawn and pass signoff's drc and lvs, and the five rings are drawn, pass the ring check and the kit's KLayout LVS, and pass the kit's DRC in signoff.

A mirror is one diffusion strip drawn by Magic's sg13g2 device generator as a single multi-finger device, so the reference and output units (two fingers each, sharing a drain) share their source columns. The reference units are spread evenly among the outputs. A one-finger dummy from the same generator overlaps each end column, and its gate is contacted from below onto the rail. The generated devices are flattened into the cell, and our own routing takes the reference drains and the output drains onto two Metal2 tracks and ties the reference track to the gate row. The two tracks need a finger at least 1.1 um wide.

A pair (cc_pair) is built from units of two fingers that share a drain, placed in ABBA groups (A B B A for four fingers on each side, A B B A A B B A for eight), so both sides have their centroid in the middle of the row. Each unit is generated as a separate device, and neighbouring units overlap in their source columns, so the row is still one diffusion strip. A units have their gate contacts above the strip and B units below it, and each side's gate bars are joined by a separate Metal1 row. Three Metal2 tracks run along the row: the A drains near the top edge of the diffusion, the B drains near the bottom edge and the common source in the middle. All drain, gate and source ports are labelled in the middle of the row, where the two halves of the source track meet. The end dummies are off: each has its gate and outer column tied to the ring, and the column it shares with the row sits on the common source. The three tracks need a finger at least 1.7 um wide. The nmos set (a) sits in a substrate ring and the pmos sets (b, c) in an n-well with an n-well ring, and body is that ring.

An npn pair (npn_pair) is a row of kit npn13G2 devices, one for each letter of its arrangement. Magic's own npn generator draws a device that the kit's DRC deck refuses, so `build.tcl` first has KLayout write the kit's PCell (primitives/lib/npn13g2.py) with the set's emitter count, and Magic reads it with `gds readonly true`. The device stays a subcell of the GDS, exactly as KLayout wrote it. The .mag beside it is flattened, because the ring check reads one flat cell. Each device's collector and base strips are taken up and down by Metal2 stubs at every emitter onto Metal3 tracks above and below the row (the A tracks nearer the row), and two Metal3 emitter tracks run over the devices' Metal2 emitter plates, A above the centre line and B below it. All ports sit in the middle of the row, so a side's emitter current flows from each device towards the middle. A substrate ring closes the row, and sub is that ring.

| Set | nx | Arrangement | Current per emitter | Role |
|---|---|---|---|---|
| a | 1 | AB | 20 uA | the smallest matched pair |
| b | 4 | AB | 50 uA | two devices of four emitters, the size of Q1 at 200 uA |
| c | 1 | BBABB | 5 uA | a 1:4 replica pair, common centroid |

Several emitters are either one device with nx above 1 (set b) or repeated devices (set c), never m= on a cell of ours.

The switch family draws sg13_lv_nmos and sg13_lv_pmos from Magic's generator in three kinds. An nmos switch is one nmos strip. A transmission gate (tgate) is an nmos and a pmos strip in parallel between a and b, with separate gates. An inverter joins the two gates and puts the sources on the rails. The nmos sits in a substrate ring and the pmos in an n-well with an n-well ring, and the two rings are placed side by side with 0.6 um from the substrate ring to the n-well, never one inside the other, so that the ring check can tell them apart.

Each strip has the set's number of fingers. The even contact columns (the outer ones) drop to a Metal1 bus under the strip, and the odd ones go to one Metal2 track that runs through both strips. In an inverter the bus is joined to the ring, so the sources sit on VSS or VDD. Metal2 bridges over the rings join the two buses of a transmission gate and the two gate rows of an inverter. The via on each odd column needs a finger at least 0.5 um wide. No dummies are drawn.

| Port | Kinds | Layer | Function |
|---|---|---|---|
| a | nmos, tgate | Metal1 | even columns, the outer side of the switch |
| b | nmos, tgate | Metal2 | odd columns, the shared middle side |
| g | nmos, tgate | Metal1 | nmos gate, on when high |
| gb | tgate | Metal1 | pmos gate, on when low |
| in | inverter | Metal1 | both gates |
| out | inverter | Metal2 | both drains |
| VDD | tgate, inverter | Metal1 | n-well ring and pmos body |
| VSS | every kind | Metal1 | substrate ring and nmos body |

| Set | Kind | nmos finger | pmos finger | L | Fingers |
|---|---|---|---|---|---|
| a | nmos | 2 um | | 0.13 um | 2 |
| b | tgate | 1 um | 2 um | 0.13 um | 2 |
| c | inverter | 0.5 um | 1 um | 0.13 um | 1 |

We took a for a reset or tie switch on nodes near ground, where an nmos alone conducts, b for the reset and tap gates near mid-supply with the pmos twice as wide to make up for its lower mobility, and c as the small inverter that gives the complement of RST or POR to a gate's pmos.

A MOS-capacitor array (moscap_array) is a row of sg13_lv_pmos units for the feedback of the CSA. Magic's generator draws the row as one strip with a finger for each unit, so neighbouring units share their contact columns. Every column drops to one Metal1 bus under the strip, which is the channel port c, and the gate row above the strip is g. An n-well ring closes the strip, and its Metal1 is the well port w, so the well can float or be tied apart from the channel as the channel's design needs. The netlist repeats the unit once per finger. A strip narrower than 0.3 um is widened at the contacts by the generator, so w must be at least 0.3 um.

| Port | Layer | Function |
|---|---|---|
| g | Metal1 | every gate, the CSA output in the channel |
| c | Metal1 | every source and drain, IN in the channel |
| w | Metal1 | n-well ring and the units' body |

| Set | W | L | Units | Role |
|---|---|---|---|---|
| a | 20 um | 10 um | 2 | the unit of the first estimate of the feedback |
| b | 10 um | 2 um | 4 | a shorter unit of the same gate area in four pieces |
| c | 4 um | 1 um | 4 | the shortest unit that keeps the on/off ratio above 10 |

An rppd string (rppd_string) is a row of straight rppd segments of one width and length, drawn by Magic's sg13g2 rppd generator in a single call and flattened into the cell. The segments have no bends, and their head contacts are plain contacts (`bar 0`), following the kit's rule CntB.h1 on bar contacts. Neighbouring segments are joined in series by Metal1 links, alternately at the top and at the bottom of the row, so a sits under the first segment and b at the free end of the last. One more segment at each end of the row is a dummy whose two heads are tied on Metal1 to the substrate ring around the row. That ring is the bulk of every segment (the third terminal, bn, of the kit's rppd model) and the port sub. A tap is labelled in the middle of the link at its joint, and the set names each tap's joint by the number of segments between it and a.

Magic writes a resistor's body on PolyRes alone and writes no EXTBlock (111/0). The kit's LVS deck finds an rppd only under EXTBlock (without it the KLayout LVS of rppd_string_b reports a mismatch), and its DRC deck asks EXTBlock to enclose the resistor's poly (Rppd.d). The generator therefore has KLayout (primitives/lib/extblock.py) add EXTBlock to the written GDS, 0.18 um beyond each resistor's poly (Rppd.d) and merged across the 0.48 um gaps between segments. The ring's taps are 0.8 um from the poly, which keeps EXTBlock more than the 0.31 um that EXTB.c asks from the ring's pSD. Note that the .mag has no EXTBlock, so the GDS is the layout to use.

| Port | Function |
|---|---|
| a | first end, under the first segment |
| t1 to tn | taps in order from a |
| b | last end |
| sub | substrate ring and bulk of every segment |

| Set | w | Segment length | Segments | Taps after segment | Segment at tt by hand | Role |
|---|---|---|---|---|---|---|
| a | 0.5 um | 4 um | 8 | 1 to 7 | 2.171 kOhm | code ladder of the shaper |
| b | 1 um | 10 um | 4 | 1 to 3 | 2.639 kOhm | bias divider |
| c | 2 um | 20 um | 6 | 1 and 3 | 2.620 kOhm | divider with unequal shares (1/6 and 1/2) |

A set is refused when w is under the kit's 0.5 um or over its 1000 um, l is under 0.5 um, either is off the 0.01 um grid, the string has no segment, or a tap is not a joint of the string (1 to segments minus 1) or does not come after the tap before it.

A cap_cmim array (cmim_array) is a grid of unit capacitors, rows by columns active units with one ring of dummy units of the same size on the same pitch all round. Every unit is drawn by Magic's generator (sg13g2::cap_cmim_draw) as a single device and flattened into the cell. The generator's guard option stays off, because with a guard ring the unit becomes a cap_rfcmim. The bottom plate is Metal5 and the top plate is TopMetal1 over the Vmim contacts. The active units are split into groups, and each group has its own top and bottom ports. The netlist gives every unit as a cap_cmim with its top plate first, the dummies included.

The groups are interleaved so that their centroids sit at the centre. The active positions are taken in pairs that are mirror images through the centre of the grid, and a group takes whole pairs, so a linear gradient cancels in every group. A group with an odd count either takes the centre of an odd grid (the smallest such group does) or shares the innermost pair with another odd group, and these two then sit half a pair's length either side of the centre. The other pairs are handed out from the inside outwards, each to the group with the largest share still to place. A tie goes to the group with fewer units next to the pair, which makes set a a checkerboard.

Each active unit brings both plates out at its lower edge. A TopMetal1 tab in the middle of the edge goes down through TopVia1 onto a Metal5 island and on through Via4, and a Metal5 tab at the lower left corner carries the bottom plate through Via4. Magic's rules keep Via4 at least 0.81 um from the capacitor and TopVia1 at least 1.12 um from the Vmim contacts, which sets the length of both tabs. Metal4 stubs take the plates down into a channel under the row, where each group in the row has one Metal3 track for its top plate and one for its bottom plate. The top tracks come first, then a free track, then the bottom tracks, so a group's two plates never run side by side. The tracks end on vertical Metal4 buses right of the array, one for each net, and the ports are labelled on the buses. Each dummy has its top plate tied to its own bottom plate, the dummies are joined round the ring on Metal5, and dum is labelled on the lower left dummy. The channels set the vertical pitch, and the gap above the last active row is kept as wide so that the top row of dummies sees the same pitch.

| Port | Layer | Function |
|---|---|---|
| tN | Metal4 | top plates of group N (the cap_cmim's first terminal) |
| bN | Metal4 | bottom plates of group N |
| dum | Metal5 | both plates of every dummy |

| Set | Unit | Active grid | Groups | Units with dummies | Role |
|---|---|---|---|---|---|
| a | 6 x 6 um | 4 x 4 | 8 and 8, checkerboard | 36 | shaper Cf and the Cfb trim |
| b | 10 x 10 um | 3 x 3 | 1 in the centre and 8 | 25 | a 1:8 ratio |
| c | 7 x 7 um | 2 x 4 | 1, 2, 4 and 1 | 24 | binary trim |

The generator refuses a unit under 2 um or over 30 um in w or l (the range of Magic's generator), a size off the 0.01 um grid (the generator centres the device on its half width), an empty row or column, a grid of more than 64 units with the dummies (to keep extraction short), and groups that are not whole numbers or do not add up to rows times columns. Set a has 6 um units rather than 5 um, for the reason given under Benches.

## Checks of our own

| Check | Command | Decides on |
|---|---|---|
| KLayout LVS | `make klvs` | the kit's run_lvs.py on each cell's GDS against its netlist |
| Ring netlist | `make ringnet` | Magic's extraction of a ring holds no device and exactly the ports of its netlist, whose tie counts as a wire |
| Ring check | `make ringcheck` | each ring listed in primitives/FAMILY.rings encloses its devices, or its own inner area, with a cut at least every 0.34 um, on the built .mag |
| Unit tests | `make unit` | tests/*.test under tcltest, ending with a line 'N passed, N failed, N listed misses' |
| Sizing | `make sizing` | writes sizing/csa.md from the CSA's sweeps at the five corners |
| Non-quasi-static rerun | `make nqs` | the charge points from 969 fC to 16 pC at tt and ss_hot with the array units at rfmode 1, held to 130 mV from either rail |
| Wells' junction | `make well-junction` | the charge bench at the five corners with the array wells' junction to substrate added, held to the 10 ns rise time |

`tclsh checks/klvs.tcl CELL GDS NETLIST RUNDIR` runs the kit's deck with `--run_mode=deep` and prints `klvs CELL: match` only when the deck's log says that the netlists match and its .lvsdb report gives the cell the status match. run_lvs.py exits 0 on a mismatch too, so its exit code only catches crashes. The deck builds transistors only from M lines, bipolar devices only from Q lines and MIM capacitors only from C lines, so the runner converts a copy of the netlist (X calls of kit MOS devices become M elements, X calls of npn13G2 become Q elements and X calls of cap_cmim become C elements). Transistors whose four terminals are one net and capacitors with both plates on one net are dropped, since the deck drops them from the layout side as well. Dummies are therefore not compared by this check. A cell that fails is open only while a `klayout-lvs:CELL` row of signoff/pending names it.

The kit's poly resistors (rppd, rsil, rhigh) are likewise built from R lines only, so X calls of them with three nets become R elements in the copy, and a resistor whose three terminals are one net (a dummy segment of an rppd string) is dropped.

A ring cell's netlist holds the kit's tie device, a ptap1 for the substrate ring and an ntap1 for the n-well ring, with the tap's area and perimeter (for sub_ring_a, a 0.6 um ring around 5 by 5 um, A = 6.2 x 6.2 - 25 = 13.44 um2 and P = 44.8 um). Both are counted in 5 nm steps and written to the last digit, because the deck compares them: with six significant digits an area of 113.7866 um2 was written as 113.787 and three of eight sampled rings failed the kit's LVS. The kit's deck makes that device only where the TEXT layer (63/0) carries "sub!" over Substrate or "well" over the n-well. Magic never writes that layer, so `build.tcl` has KLayout add the label at the port's corner of the ring (primitives/lib/tielabel.py). With it the kit's deck matches all six rings and checks their tap's size. signoff's LVS takes the tie as a wire and refuses a cell whose schematic then holds no device, so checks/ringnet.tcl stands in for it, and the two 'tool:' rows in signoff/pending say so.

A case that fails stays in the suite. Once it is entered in tests/misses with its file and reason, the unit runner prints it as a listed miss and does not count it as a failure, and a listed case that passes fails the run until it leaves the list. Two rstring bench cases stand there today: the first hand total, which left out the r3_cmc model's xw and reads 1.1% under the bench, and a bound of 1e-6 % on equal segments, which the model's bias dependence (about 2e-4 %) misses.

### Ring check

A guard ring that is opened or missing passes DRC and LVS, so we check the rings ourselves. Each family with rings has a committed list beside its generator, primitives/FAMILY.rings, with one line for each ring that a cell must have: the set, the ring's name, its taps (`substrate` for p+ taps, `nwell` for n+ taps) and the device layers it encloses (Magic's names, such as nmos or pmos). The two ring families list `hole` in place of device layers, and their ring must close off an inner area of its own. The generator never writes this list. Every family with taps must have one, and `make ringcheck` fails for a family without it.

`tclsh checks/ringcheck.tcl MAG RINGS SET` reads a flat .mag and checks each listed ring on its own. The tap rectangles of the ring's kind are grouped into connected pieces, and the ring is the largest piece whose bounding box holds one of its devices and no other device. A piece around foreign devices belongs to another ring, so an inner ring can't hide behind the outer one. The ring's rectangles are the walls, the grid is made of their own edges and the devices' edges, and a flood starts just outside. The check prints one line a ring, `closed`, `ring open` when the flood reaches a listed device, or `ring missing` when no piece qualifies, and exits 1 unless every ring is closed. A ring therefore passes only when one connected piece of its taps encloses every listed device and its bounding box holds no other device. Only a piece that holds a tap contact counts. The kit's npn13G2 carries an uncontacted p+ ring of its own, which would otherwise pass for a guard ring around a lone device. Magic writes the npn13G2's emitter and base as triangles as well as rectangles. A triangle on a device layer counts as its whole bounding box, and one on a tap layer is never a wall, so neither can make a ring look closed. A file that can't be read, a subcell, a set with no ring line, or a ring whose devices are absent fails as well.

A closed ring must also hold a contact along its whole length. The check takes the ring's contact areas (joined where Magic stores one strip in several rectangles), keeps those that hold a 0.16 um cut, grows each by half the 0.34 um contact pitch that Magic cuts a strip at, and floods again with these as the walls. A stretch of tap longer than the pitch without a cut leaves a way through, and the ring fails with `ring contact gap`. The kit's latch-up rules (LU.d, 6 um) only see such a side when it is longer than about 12 um, so a short side with only its corner cuts would pass them.

The faults ring_open and ring_missing in signoff/primitives.toml are patches in tests/faults. The first opens a 0.4 um gap in the substrate ring of nmos_mirror_a, the second draws the pmos mirrors without their n-well ring, and signoff expects `make ringcheck` to fail and print "ring open" or "ring missing" on the patched copy.

The cap_cmim arrays hold no diffusion and have no ring, so the Makefile leaves them out of the ring check.

Devices are picked by layer alone, which serves a primitive with one ring. The channel, with several rings around devices of one kind, will need a way to name devices by place as well.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| mirror | benches/mirror.sp | ratio_err_pct of each mirror, with each output held at its reference's drain voltage |
| mirror_mc | benches/mirror_mc.sp | ratio_pct of each mirror under mismatch, and ratio_pct of nmos_mirror_a as the row's figure |
| pair | benches/pair.sp | offset_mv of each pair, both sides diode-connected at the set's current |
| pair_mc | benches/pair_mc.sp | signed offset_mv_CELL of each pair under mismatch, and offset_mv of cc_pair_a as the row's figure |
| npnpair | benches/npnpair.sp | dvbe_mv of each npn pair, both sides diode-connected at the set's current per emitter |
| switch | benches/switch.sp | on-resistance of switch_a and switch_b, pull-down and pull-up resistance and threshold of switch_c, and the probe's operating point (no row yet) |
| moscap | benches/moscap.sp | on_off_ratio and gate_well_ff_per_um2 of each array, and the capacitances and thresholds that they come from |

| rstring | benches/rstring.sp | tap_err_pct of every tap of every rppd string, the same error with its sign (tap_dev_pct), and total_kohm of each string (no row) |

| cmim | benches/cmim.sp | cap_err_pct of each group of each cap_cmim array against its unit count times one isolated unit, and each group's and unit's capacitance in pF |

Each reference runs at about 0.2 V of overdrive at tt. The design currents are written in the parameter sets and again in the decks, and tests/mirror_bench.test fails when the two differ. The benches run on netlists that signoff extracts with wire resistance and capacitance (parasitics "rc"). The same test redoes the ratio arithmetic from the printed currents and checks it against a hand calculation.

The pair benches are tested in tests/pair_bench.test on stand-ins of the generator's form. With 1 kOhm in series with one side's source (and that side's bodies on its inner source, so no body effect), the offset must read I times 1 kOhm by hand, 10, 25 and 50 mV, with the sign of V(ga) - V(gb) turning when the other side is degenerated. The same test ties the decks' currents to the parameter sets.

On the rc-extracted pairs the systematic offset was 0.011 mV (cc_pair_a), 0.030 to 0.032 mV (cc_pair_b) and 0.034 mV at most (cc_pair_c) over the five corners, against the 0.5 mV limit (`signoff run signoff/primitives.toml`, spec/values.csv). Its source is the wiring, since the A units sit at the ends of the row and their drain track is the longer one.

The mismatch spread can be checked against the kit's Pelgrom terms, which give each finger a threshold sigma of 3.9 mV (nmos) or 2.2 mV (pmos) over the square root of its area in um2. The offset of two sides of N fingers is then sqrt(2/N) times the finger's sigma, 1.95 mV for cc_pair_a, 1.10 mV for cc_pair_b and 0.55 mV for cc_pair_c, with the current factor adding under 0.1 mV. `signoff sim signoff/primitives.toml pair_mc --corner tt --samples 1000` gave 1.90, 1.09 and 0.56 mV, within 3% of these (1000 samples leave about 2% uncertainty on a sigma). The row's own 40 samples gave 2.30 mV, and 300 samples gave 2.13 mV.

The npn pair bench feeds each side its emitter count times the set's current per emitter, so both sides run at equal current density and dvbe_mv is |VBE(A) - VBE(B)| at equal collector currents. tests/npn_bench.test ties these currents to the parameter sets and runs the deck on stand-ins with 100 Ohm in one side's emitter, which must read that side's current times 100 Ohm (2, 20 and 0.5 mV with A degenerated, 2, 20 and 2 mV with B degenerated).

On the extracted pairs dvbe_mv was under 1e-8 mV at every corner (`signoff run signoff/primitives.toml`, spec/values.csv), which is the devices alone. signoff gives an npn13G2 cell's wiring no resistance (`signoff help drawn`, Traps), and Magic's own extraction leaves the emitter unconnected, so the emitter tracks are checked by hand instead. In npn_pair_c the four B devices sit one and two device pitches (6.56 um) from the port in the middle of the row, on a Metal3 track 0.5 um wide. At the kit's typical 0.088 Ohm a square that is 1.15 Ohm a pitch, the B emitters sit 2 I R and 3 I R above the port, and the B side's VBE at its base is raised by their mean, 2.5 I R, or 0.0144 mV at 5 uA. The same test runs the deck with these resistors in a stand-in and reads 0.0144 mV. At the wcs metal (0.103 Ohm a square) it is 0.017 mV. The A ports of set c sit on the A device itself, and sets a and b are mirror images about the middle, so their tracks add nothing to first order. The wiring therefore stays at under 4% of the 0.5 mV limit.

`make switch-report` runs the switch bench with `signoff sim` at tt, ss_hot, ss_cold, ff_cold and ff_hot, one after another, and benches/switch_report.tcl writes the switch report (doc/switch_report.md) from the five logs. The bench holds 10 mV across each switch, centred on vdd/2, with the gates fully on, and reads the on-resistance as 10 mV over the current. The inverter's pull-down and pull-up resistances are V/I with the output held at vdd/2 and the input on the opposite rail, and its threshold is the output voltage with in tied to out. No [[spec]] row uses these figures yet. The script fails on a missing or empty log, a figure that is missing, printed twice or not a number, and a missing tt corner, and it replaces the report only when every figure was read.

At mid-supply both devices are close to threshold, so the switch resistances grow steeply at the slow corners. At ss_cold the transmission gate reads about 24 times its tt value, which is the case that the tap gates of the shaper must be sized for.

The report holds the nmos switch at tt against 1/(mu Cox W/L (VGS - VT)), with W/L from set a. mu Cox and VT come from the operating point of a probe in the same deck, one bare finger of set a at the same bias. mu Cox is its linear-region gm divided by VDS and by W/L, and VT is the model's threshold. At tt the switch is only about 0.1 V above threshold, so the square law is a rough guide here. The script fails when the bench and the hand figure are more than a factor of 1.5 apart either way, which a missing finger, a halved W or a wrong gate bias would exceed. On the rc-extracted switch_a the bench read 1.12 times the hand figure. tests/switch_bench.test runs the deck on resistor stand-ins whose figures are known by hand (1 and 2 kOhm switches, an inverter with 1200 and 857 Ohm and a 0.65 V threshold), repeats the hand comparison on the generator's own netlists, and checks that the probe has set a's W and L.

The moscap bench holds the channel (c) and the well (w) of each array at vdd and drives its gate with 1 V of AC at 1 MHz. A capacitance is the imaginary part of the AC current into the DC source of c or of w, over 2 pi f. The off state is zero gate-source voltage, and the on state is |VGS| = |Vth| + 1 V, where Vth is the PSP threshold that ngspice reports for a probe in the same deck, one bare kit unit of the set's W and L with all four terminals at vdd. on_off_ratio is the gate-to-channel capacitance on over off, and gate_well_ff_per_um2 is the gate-to-well capacitance off over the gate area (W L times the units). Both are printed once for each array, in the order a, b, c.

tests/moscap_bench.test checks the deck three ways. Stand-ins with 100 fF from g to c and 7 fF from g to w must read back as drawn, which catches c and w swapped. The generator's netlists at tt are also held against hand figures from the kit's model card. The on-state capacitance is compared with Cox W L times the units (Cox is 17.5 fF/um2 from the 1.97 nm oxide). The model stays below that because of the inversion layer's depth and poly depletion, so the test asks for 0.55 to 1.0 of it. The off-state capacitance is compared with the two overlaps of each unit (0.44 fF/um of width each) within 0.75 to 1.5, and the gate-to-well figure with depletion under the p+ gate at zero bias (2.06 fF/um2) within 0.75 to 1.33. The bench read 0.68 to 0.69, 1.09 to 1.10 and 1.05 to 1.11 of these (`tclsh tests/moscap_bench.test` at commit 7a12feb). The figures of the extracted arrays at the five corners are in the MOS-capacitor report.

`make moscap-report` runs the moscap bench with `signoff sim` at the five corners, then a gate step of one W 20 um, L 10 um unit (benches/moscap_nqs.sp) with the kit's plain model and with rfmode=1 at tt and ss_hot, each ngspice run in its own folder on one thread, and benches/moscap_report.tcl writes the MOS-capacitor report from the results. The step takes the gate from zero gate-source voltage to 1 V of overdrive in 1 ns, and once more to 0.2 V at tt. The channel charge is the integral of the current into the source of c, less the final state's gate leakage (about 24 nA for the unit at tt, which would otherwise grow the charge without end). The deck integrates with gear, because the ideal gate drive makes the trapezoidal rule ring in that current. The script fails on a missing, empty or garbled log or waveform, on a figure that is missing, printed twice or not its own set's, and on a charge that has not settled within 1 % over the last 50 ns, and it replaces the report only when every figure was read.

tests/moscap_nqs.test holds the step against a hand figure. At tt the 10 um unit's channel at 1 V of overdrive measures 6.58 kOhm from source to drain and 2.38 pF from the gate (tests/cases/moscap_channel_rc.sp). As a uniform RC line charged from both ends it reaches 90% of its charge in 2.09 RC / pi^2 = 3.3 ns, or 3.8 ns from the start of the 1 ns gate ramp. rfmode=1 takes 6.6 ns, 1.7 times that, since the channel only forms as the gate moves, and the test asks for 1 to 2 times the hand figure. The plain model takes 0.93 ns, and the test asks for under half.
The rstring bench holds a at 0 V, b at vdd and sub at 0 V. A tap's share is its voltage over the string's, and tap_err_pct is 100 |share / drawn share - 1|, where the drawn share is the tap's segments from a over all segments of the string (for example 1/6 for t1 of rppd_string_c). tap_dev_pct keeps the sign, so a tap that reads low is negative.

The strings are extracted with wire resistance (parasitics "rc"), so the links and the contacts count. On these netlists every tap was within 0.009% of its share at every corner, against the 0.5% limit (`signoff run signoff/primitives.toml --only drc,lvs,pex,spec` and `signoff sim signoff/primitives.toml rstring --corner CORNER`, at commit b66f4b6).

| Corner | Worst tap_err_pct a | b | c | total_kohm a | b | c |
|---|---|---|---|---|---|---|
| tt | 0.0073% | 0.0042% | 0.0080% | 17.469 | 10.562 | 15.724 |
| ss_hot | 0.0066% | 0.0038% | 0.0072% | 19.240 | 11.703 | 17.456 |
| ss_cold | 0.0067% | 0.0039% | 0.0073% | 18.985 | 11.497 | 17.123 |
| ff_cold | 0.0081% | 0.0047% | 0.0089% | 15.766 | 9.461 | 14.051 |
| ff_hot | 0.0079% | 0.0046% | 0.0087% | 15.954 | 9.625 | 14.320 |

The worst tap is always t1, whose share is the smallest. Its error in rppd_string_a is about 0.2 Ohm of the 17 kOhm string, which is the size of the difference between the contact resistance that the extraction gives an end (15.00 Ohm) and a joint (15.21 Ohm). A link is a Metal1 strip 0.26 um wide between contacts 0.98 um (set a) to 2.48 um (set c) apart, so at Magic's 0.11 Ohm a square it adds 0.4 to 1.0 Ohm, under 0.05% of a segment, and half of it falls on each side of the tap.

tests/rstring_bench.test runs the deck at tt on the generator's own netlists. By hand, the kit's model gives a segment 260 Ohm a square over a width of w + 0.012 um (0.006 um in the rppd subcircuit and again as xw in its r3_cmc model), plus 35 Ohm um over w at each head. That is 2171, 2639 and 2620 Ohm for sets a, b and c, and total_kohm must be within 1% of the segments times this (17.370, 10.557 and 15.717 kOhm). The same test draws the second segment of every string 2% longer, which makes t1 read low and every later tap high (-0.23% and +0.70% at t1 and t2 of set a), and then 2% shorter, which turns the signs. Each signed error must be within 2% of the hand value, and tap_err_pct must be its absolute value. On equal segments the model's bias dependence leaves about 2e-4%. The test also checks that the deck's taps and drawn shares are those of the parameter sets. On the extracted strings total_kohm was 0.6% (a), 0.05% (b) and 0.04% (c) above the hand figure at tt, since the extracted contacts, less the model's own allowance for them, add about 12 Ohm to each segment of set a.

The cmim bench gives each group its own instance of its array, with 1 V of AC on the group's top plate and the bottom plate's current read in a 0 V source at 1 MHz. Every top plate sits at vdd and every other bottom plate and dum at ground. The capacitance is the imaginary part of that current over 2 pi f, and cap_err_pct is 100 |C_group / (n C_unit) - 1|, where n is the group's unit count and C_unit is a kit cap_cmim of the set's w and l in the same deck, at the same corner. tests/cmim_bench.test ties the deck's unit sizes, instances and unit counts to the parameter sets. It holds the isolated units against the kit model by hand, C = 1.5 fF/um2 w l + 40 aF/um 2 (w + l) (the area term of cap_typ and the sidewall term of cmim_core), which is 54.96 fF for the 6 um unit, and it runs the deck on stand-ins with a unit too many or too few, which must read 12.5% (9 units against 8), 100% (2 against 1) and 25% (3 against 4).

On the rc-extracted arrays the bench gave these figures (`make test` at commit 1ddd241, stage signoff, spec/values.csv).

| Group | Units | C at tt | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| a, t1 b1 | 8 | 0.4458 pF | 1.40% | 1.27% | 1.27% | 1.55% | 1.55% |
| a, t2 b2 | 8 | 0.4455 pF | 1.31% | 1.20% | 1.20% | 1.46% | 1.46% |
| b, t1 b1 | 1 | 0.1526 pF | 0.64% | 0.58% | 0.59% | 0.71% | 0.71% |
| b, t2 b2 | 8 | 1.2254 pF | 1.04% | 0.95% | 0.95% | 1.15% | 1.15% |
| c, t1 b1 | 1 | 0.0754 pF | 0.99% | 0.91% | 0.91% | 1.10% | 1.10% |
| c, t2 b2 | 2 | 0.1507 pF | 1.01% | 0.92% | 0.92% | 1.12% | 1.12% |
| c, t3 b3 | 4 | 0.3017 pF | 1.08% | 0.98% | 0.98% | 1.20% | 1.20% |
| c, t4 b4 | 1 | 0.0753 pF | 0.97% | 0.88% | 0.88% | 1.07% | 1.07% |

Every group reads high. The extracted netlist holds about 0.7 to 1.6 fF a unit between a group's plates beyond the model's own area and sidewall terms, most of it fringe from each top plate to its own bottom plate's margin and to the bottom plates of neighbouring units of the same group. It weighs most on the smallest unit, and most at ff, where the capacitor's area term is 10% lower. The worst figure is 1.55% (a, t1 b1, ff_cold) against the 2% limit. With 5 um units set a read 1.98% at ff_cold (`signoff sim` of the cmim bench at ff_cold, on a scratch configuration holding only the three arrays, at commit 1ddd241 with set a and the deck's unit_a both changed to 5 um), which left too little margin, so set a was given 6 um units. signoff notes that the deck holds kit devices that are in no layout, which are the three isolated units.

## The CSA (release 2, on schematic)

The CSA is drawn as a netlist, frontend/csa.spice, whose every device is an instance of a primitive cell built from the channel's own parameter sets (the sets named csa_ROLE in primitives/FAMILY.sets). frontend/frontend.spice wraps it as the channel cell frontend, and `make schematic` writes build/frontend/frontend.spice with the primitive netlists that it calls (frontend/schematic.tcl). The 50 channel cells are built, signed off and checked with the library: signoff's drc, lvs and pex in signoff/primitives.toml, the kit's KLayout LVS (`make klvs`) and the ring check (each family's .rings file lists their rings).

A positive charge at IN lowers the CSA output. Q1 (two npn13G2 of four emitters) folds into a PMOS cascode that ends on the output, and Q2 (one device of four emitters, the same base) pulls the output directly. A PMOS mirror sources the fold, an NMOS mirror sinks the output, and both are fed from IBF, together with the cascode's bias diode. The feedback is two MOS-capacitor arrays of 18 units of W 20 um and L 10 um each, with no cap_cmim, because the arrays' overlap and junctions already give a rest capacitance of about 1.14 pF. Each array's n-well floats at signal speed: an off-biased long PMOS (csa_bleed, gate at V_BL) holds it at VNW, and transmission gates tie it to VNW while RST or POR is high. A gate shorts IN to the output on RST, and on POR a gate does so through a 24-segment rppd string (Xpor_sense).

The baseline V_BL is built from a copy of IN (a diode-connected npn13G2 at 8 to 10 uA), the inversion onset of a replica of the array unit (eight units at 2 uA, so 250 nA a unit, its well at VNW) below it, and the knee distance above that: 2 uA from IBR through a 14-segment rppd string. The knee therefore follows T, from 0.24 V at -40 C to 0.43 V at 85 C, which keeps the arrays the same number of weak-inversion slopes from their onset at every corner. A knee of 12 segments left 97 fC at 0.711 mV/fC at ss_cold (a scratch run, not committed).

The servo has the fast path and the push-pull slow path. The fast path is an NMOS pair with a mirror load (tail 24 nA from IBS) whose output current into IN follows the CSA output against V_BL. The slow path integrates the same error on a 19 pF MIM (cmim_array_csa_integrator_cap, 25 units, with a 6 kOhm rppd string in series) with a symmetric OTA: a 2 nA pair from IBI on PMOS diode loads, whose A side is mirrored through an NMOS flip cascoded by a stacked diode. Its output drives a PMOS source into IN through a 47 kOhm rppd degeneration. A copy of that PMOS's current is compared with 48 nA from IBS, and when the source carries less than that the difference, mirrored 25 times, sinks current from IN. Only one of the two carries current at a time, and the sink takes over when the detector leaks more than the base current. The integrator's capacitor is a MIM, not a MOS capacitor, because a MOS capacitor's gate leakage at this bias is comparable to the integrator's 1 nA a side.

### Servo: start-up and large charges

A large charge is taken off by a third path, Xlarge: a PMOS with its gate on the CSA output, its source on IN and its well on the CSA output, so that it sees the gate and channel voltages of the arrays and the forward bias that their floating wells take as the CSA falls. It conducts only once the arrays invert, outside the high-gain range, and its current grows with the excursion up to what Xlimit, a copy of the fold reference, allows. 16 pC over 2.8 us is 5.7 uA, and the path misses that ceiling. In a scratch run of 16 pC with 0 V probes on the device's drain and source (the netlist of commit 5af1d2a), Xlimit held the drain current at 8.8 uA at ss_hot and 7.9 uA at ff_cold. The source took 18 to 25 uA out of IN for the first 50 ns after the CSA's lowest point, and 14.5 uA (ss_hot) and 16 uA (ff_cold) at 250 ns. The rest flows from the source into the well, because the well on the CSA forward-biases that junction by up to 0.5 V. In silicon the same junction is the emitter of a vertical PNP into the substrate, which the device model leaves out. The sizing report judges the current at the lowest point against the 5.7 uA ceiling.

The start-up gain is timed by our own RC. RST or POR holds the node window at VDD, and afterwards it discharges through a 20-segment rppd string into a 16-unit MIM. The start-up gain is a symmetric OTA of its own on vc (Xstartup_pair and its loads and flip, 70 to 123 uA of tail from a tap of IBF), the same topology as the integrator, so that both balance the CSA within 0.7 to 4.1 mV of each other (operating points with the window held high, in the note on the start-up). It runs in three phases.
- During a reset its target is IN (Xtarget_reset). The POR gate's rppd string turns the current that IN lacks into a voltage across the reset path, which the OTA reads, so it presets vc closed-loop while POR is high. A long RST therefore does not wind it up either.
- After the reset its target is V_BL, and the array wells stay tied to VNW.
- When window falls through a plain inverter's threshold (signal hand, 0.89 to 1.36 us after POR falls), its output, both its inputs and the wells are let go together. Its tail stops only after late falls (a low-threshold inverter), through an RC of about 0.3 us, because the tap's gate is IBF and a tap dropped out of saturation at once kicks every fold mirror.

The fast path has no start-up gain. A start-up pair on it holds the CSA at V_BL and so weakens the OTA's pull on vc, and a scratch run of this design with one missed the limit at four corners. The note on the start-up (doc/startup_study.md) gives the design's reasons and what the earlier design lacked.

The start-up run (checks/startup.tcl, `make startup`) checks the servo's start-up until the bias and the enable bench exist. The supply and the bias ports are up from t = 0, the integrator's capacitor (vc and vci) and the array wells start at VSS, and every other node, IN included, starts at its operating point with POR high (or, in a second scenario, RST high). POR is released at 0.5 us, or RST after 100 us. The run measures the CSA's settling into a 1% band around its operating point over a 22 us window, the sensitivity to 97 fC injected 2 us after the event, and the distance to the rails for 16 pC at the same time. Its limits are the enable rows' (2 us, 0.70 to 1.0 mV/fC, 100 mV). The recovery bench (benches/recovery.sp, the stretch row recovery) puts 16 pC into IN from the operating point and prints the time until the CSA is back within 1% of its swing and the largest excursion above the baseline afterwards. A run whose baseline or lowest level lies outside the CSA's working range, as when the operating point has found a dead state at a rail, reads as the whole window, and the deck prints which limit it crossed.

| Port | Function | Bench drive (value at ss_hot) |
|---|---|---|
| IN | detector electrode | 5 pF and the charge |
| CSA | CSA output | 1.5 pF standing in for the shaper's Cd |
| VDD, VSS | supply and ground | {vdd}, 0 |
| RST, POR | reset, power-on reset (1 resets) | 0 |
| VNW | well bias, rising with VDD and never above it | 0.9 V |
| IBF | fold, sink and cascode reference, into an NMOS diode | 30 uA |
| IBR | replica and knee reference | 4 uA |
| IBS | servo fast path and the sink's threshold | 48 nA |
| IBI | servo integrator | 2 nA |

The bias ports stand in for the bias block. Each bench drives them with the beta multiplier's T/R law: the ss_hot value times T/358.15 K times 286 over the corner's rppd sheet resistance (rsh_rppd of the kit's corner library), so ff_hot carries 1.22 times the ss_hot current and ss_cold 0.65 times. If VNW is held at 0.9 V while VDD ramps from 0 V, the CSA fails to start at ff_cold and ss_cold, so the bias block's V_NW driver must follow the supply as the table asks.

The sizing report, sizing/csa.md (`make sizing`), gives every sweep behind these choices at the five corners: Q1 and Q2, the fold's headroom, one array unit's capacitances, the replica and the knee distance with its sweep, the load budget, the servo's T and tau_i, the start-up gains and the large-signal path, the start-up run's table (from checks/startup.tcl, which `make sizing` runs when the netlist is newer than its table), the wall time of one transient and the table of every device.

The start-up loop is checked against a hand model in the held state (window and idle at VDD, the start-up OTA on). The plain second-order model of T, tau_i and T_z leaves out two parts of the circuit that matter at the start-up gains. While hand is high the wells are tied to VNW, so the arrays' gate-to-well capacitance loads the CSA output and only the gate-to-channel part is left as feedback. The CSA's own response then has a time constant of 13 to 19 ns, of the order of T. The start-up OTA's output conductance g_o (5.7 to 21 uS) sits beside R_z and C_i at vc. The hand model in sweep startup therefore takes the CSA as C_f (1 + s tau_a), read from an AC sweep of the held state at the loop's crossover, and g_o from the AC drives, which gives a third-order loop. At tt it settles within 5% in 259.2 ns by hand against 274.2 ns simulated, and the ratio lies between 0.84 (ff_hot) and 1.29 (ss_cold) at the five corners.

### Results on the schematic

The figures come from `signoff sim signoff/frontend.toml BENCH --schematic` for the charge, leakage and recovery benches at the five corners, on the netlist of this commit. `signoff run signoff/frontend.toml` ends in SIGNOFF OPEN, and every CSA row is met on the schematic.

| Row | Figure | Worst | Target of the design |
|---|---|---|---|
| sensitivity | 0.760 to 0.831 mV/fC at 45, 66 and 97 fC | 0.760 at ss_cold | 0.75 to 0.95 |
| csa_rising | 0 steps that do not rise | | |
| csa_rails | 176.6 to 305.0 mV | 176.6 mV at ss_hot | 130 mV |
| rise_time | 1.21 to 4.05 ns over the 17 charges | 4.05 ns at ss_cold | 8 ns |
| vce_charge | 0.91 to 1.24 V | 1.24 V at ff_cold | |
| leakage_sensitivity (stretch) | 0.759 to 0.823 mV/fC | 0.759 at ss_cold | |
| mid_slope (stretch) | 60.0 (ss_cold) to 83.0 (ss_hot) mV/pC | | |
| low_slope (stretch) | 9.85 (ss_cold) to 12.5 (ff_hot) mV/pC | | |
| recovery (stretch) | 16.7 (ff_hot) to 43.5 (ff_cold) us, 5.7 to 41.9 mV above the baseline afterwards | 43.5 us at ff_cold | 10 us |

The rows stay on the open list until the channel is laid out, and the OUT rows until the shaper exists.

The start-up run (`make startup`, about 20 minutes with three corners at a time, while other runs shared the machine) at the five corners. It starts with only vc, vci and the wells away from their operating point (section Servo: start-up and large charges), so these figures are not those of a power-up or of EN rising. Settling is from t = 0 in the POR scenario and from RST falling in the other, against the limit of 2 us.

| Corner | POR: settling (us) | POR: 97 fC (mV/fC) | POR: 16 pC rails (mV) | RST: settling (us) | RST: 97 fC (mV/fC) | RST: 16 pC rails (mV) |
|---|---|---|---|---|---|---|
| tt | 0.675 | 0.810 | 231.4 | 0.144 | 0.810 | 231.4 |
| ss_hot | 0.601 | 0.782 | 175.0 | 0.110 | 0.782 | 175.0 |
| ss_cold | 0.860 | 0.763 | 222.9 | 0.590 | 0.763 | 222.7 |
| ff_cold | 1.207 | 0.825 | 303.6 | 0.531 | 0.826 | 303.8 |
| ff_hot | 0.737 | 0.815 | 245.8 | 0.254 | 0.815 | 246.0 |

Weaknesses stand beside these figures.
- The start-up run has least room at ff_cold (1.21 us of 2). There vc overshoots to about 1.30 V during POR, under VDD by 20 mV, before the start-up OTA brings it back (a scratch run with the nodes probed).
- Recovery after 16 pC takes 16.7 to 43.5 us against the stretch limit of 10 us. The plan limits the large-signal path to a 2.8 us decay of the charge, and from 16 pC to the 5 fC that leaves the CSA within 1% of its swing such a decay takes 22.6 us, so the two figures can't both be met. The integrator has no hold. Each hold that we drew either left the operating point without a solution at ss_cold or gave the CSA a second, stuck state with 1 uA of leakage, and none shortened the recovery, so the integrator runs on through a large charge and the CSA comes back through and above its baseline.
- The fast path's T is 0.93 us at ff_hot and 2.2 to 3.5 us elsewhere (sizing report, sweep servo), against the 2.8 us that the plan asks at every corner.
- The decks run at gmin 1e-15 S. With the default of 1e-12 S the operating point at ss_cold has no solution, because at -40 C the servo's currents are too small beside gmin.
- The non-quasi-static rerun (`make nqs`) takes the lowest level at 16 pC from 176.6 to 98.6 mV at ss_hot and from 231.8 to 133.6 mV at tt, and the 969 fC step overshoots by 30.5 to 31.8% against 7.5 to 7.9%. The ss_hot level is now under the specification's 100 mV. The quasi-static level there fell by 5.8 mV with the symmetric integrator (182.4 mV before), because the baseline now sits 3.3 mV under V_BL at ss_hot, where the earlier, lossy integrator held it 25.3 mV above (operating points of the two netlists). That is 78 to 98 mV rather than the 30 mV that the plan allows, so unbuilt:study-nqs stays on the open list. checks/nqs_gate.tcl lets `make nqs` pass only on that miss, while the row stands.
- At ff_cold the sink of the slow path reaches about 0.91 uA with 1 uA of leakage, just over the 0.9 uA that the leakage less the base current needs.
- The CSA node carries more than the plan's load budget at ss_hot (sizing report, sweep load), both arrays have the same units, so the response has two slopes rather than three, and the channel draws about 1.3 times its ss_hot current at ff_hot.

### Charge and leakage benches

benches/charge.sp puts the 17 charges from 45 fC to 16 pC into IN as 1 ns current pulses (250 ps edges), one transient each from the operating point, and prints sens_mv_per_fc for 45, 66 and 97 fC, rise_ns for every charge, csa_nonrising, csa_margin_mv, vce_max_v and the two compression slopes. A step is the baseline before the pulse less the lowest level in the window, and the rise time runs from 10 to 90% of it on the falling edge. A charge whose step never reaches 90%, or whose transient stops, prints the 170 ns window as its rise time, so a broken CSA fails its rows without voiding the run. Until the shaper exists only the 10 ns code feeds a row, so at the other codes the deck runs nothing. benches/leakage.sp reads 97 fC with 1 uA of leakage into IN and without.

The decks integrate with gear, tighter absolute tolerances (abstol 1e-13, chgtol 1e-16) and a largest step of 0.25 ns, and start from nodesets on IN and the CSA output. With the trapezoidal rule, 100 ps edges or the default tolerances, the transient of some charge at a hot corner stopped at Q1 on the pulse edge ("timestep too small"), and the operating point at ff_hot did not converge from the default start. Gear with a 1 ns step read the stand-in's rise time 3.5% short, hence the 0.25 ns step. The leakage deck also sets nodesets on the integrator and the sink's gate, without which its operating point at ff_hot with 1 uA did not converge.

tests/charge_bench.test holds the decks against stand-ins known by hand, and tests/csa.test holds the CSA itself against hand figures at tt: the 45 fC sensitivity against one over the feedback capacitance from an AC run at the operating point, the 45 fC rise time against the loop time constant of the plan's section CSA, and the charge bench on a copy patched to lose its fold source (tests/cases/csa_no_fold.patch), which must print the window as every rise time.

## Tools

| Tool | Where it comes from on this machine |
|---|---|
| signoff | /usr/local/bin, installed with the machine |
| Magic 8.3, Netgen 1.5, KLayout 0.30, ngspice 45, xschem | /usr/local/bin, installed with the machine; the build runs KLayout for the npn13G2 PCell, the rings' tie labels and the rppd strings' EXTBlock |
| IHP SG13G2 kit | $PDK_ROOT/ihp-sg13g2 (PDK_ROOT is /opt/pdk) |
| Python with the klayout module | $PYTHON_EXE (/opt/eda/bin/python3), for the kit's run_lvs.py |
| tclsh 8.6 with tcllib, make, rsync, patch | Debian packages tcl, tcllib, make, rsync and patch, installed by .ci/run |

## Repository

| Folder | Contents |
|---|---|
| primitives/ | one generator per family, shared drawing procedures in lib/, the parameter sets and the ring lists |
| frontend/ | the channel's netlists (the CSA and the frontend cell) and the script that writes the schematic |
| sizing/ | the CSA's sizing sweeps, their report writer and the generated report csa.md |
| benches/ | ngspice decks of the primitive and channel benches, their figure arithmetic, our own corner runner |
| checks/ | KLayout LVS runner, its judgement against the open list, ring netlist check, ring check, the non-quasi-static rerun and its gate, the wells' junction variant |
| signoff/ | configuration, locked limits, open list |
| study/ | studies outside CI: the corner crossings |
| doc/ | design notes and the review table |
| tests/ | tcltest suites, their inputs in tests/cases and the fault patches in tests/faults |
