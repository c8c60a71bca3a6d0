# Core layout

The attenuator core is drawn by `make layout`, which runs `layout/draw.py`. The script takes every device from
the kit's PCells (nmos, pmos, rppd, rsil, cmim, rfcmim, ptap1 and ntap1, made static by one batch KLayout run in
`layout/devices.py`) and draws the wiring, vias and labels with gdstk. It reads each cell's device sizes from its
schematic in `circuits/`, so the layout follows any change there. The GDS files go to `build/layout/`, one for
each leaf cell and one each for `atten_core` and `atten_core6`, and are never committed. `make layout-picture`
writes `doc/core_layout.png`.

![Attenuator core](core_layout.png)

## Floorplan

The five cells sit side by side in signal order (0.5, 4, 8, 2 and 1 dB) on one centre line, each with its
driver at its right, between a RAIL bus above and a VSS bus below. The series inductors lie outside the core
and join the RF ports A*k*P/N and B*k*P/N. The 6-bit core, `atten_core6`, is drawn the same way with six cells
in the order 0.5, 4, 8, 16, 2 and 1 dB, the 16 dB cell (att_pi16) driven from ATT5.

Each cell is drawn as its P half, which is placed again mirrored about the centre line for the N half. The
switches across the halves (the shunt switches) sit on the centre line with their gate resistors beside them.
From the centre line outwards each half holds the phase-compensation MIM, one row of resistor units, the series
switch and, furthest from the RF path, the dc hold and gate resistors. A MIM whose schematic names cap_rfcmim is the
kit's rfcmim, placed flipped so that its Metal5 feed (MINUS) faces the shunt drop and its TopMetal1 feed (PLUS)
runs up to the RF strap, with its guard ring beside the switch across the halves and down to 1 um above the centre
line; one Metal1 strap just above those switches ties every ring of the half to the VSS spine, stopping inside each
ring so that it never runs under a plate.

| Item | How it is drawn |
|---|---|
| Series and shunt switches | 2 um fingers; sources down to a Metal2 bus beyond the gate ends, drains up to one above, gate bar below the sources and contacted at its end |
| Resistor units | every unit of a cell's ratio in one row with the same pitch, a shorted dummy at each end tied to the RF net above it |
| Matching | P and N halves mirrored about one line; all switch fingers vertical in both halves |
| Substrate ties | a ptap1 row under every switch and beside each hold resistor, joined to a VSS spine on Metal3 |
| RF ports | Metal2 spines at the left and right edges of each half |
| GSER, GSH | a Metal3 spine at the right edge joins both halves' gate resistors; GSH is on the last shunt gate resistor, nearest the driver |
| Driver (att_drv) | two lv inverters side by side, nmos over a VSS rail with a ptap1, pmos in one NWell under a RAIL rail with an ntap1 |

A Pi cell with a short row, such as att_pi16 with four series units and one shunt unit a side, spreads the
pitch of its units so that the first switch across the halves and its gate resistor clear the second switch.
Its halves also reach past the second switch's gate resistor, which would otherwise cross the GSER spine at the
right edge and short GSH to GSER. The rule leaves the other cells as they were drawn before (compared polygon
by polygon).

## Checks

`signoff run signoff/atten_core.toml` runs the kit's KLayout DRC deck and a Magic and netgen match on each
drawn leaf cell and on both assembled cores, and extracts capacitance only. Magic extracts each rfcmim as
cap_rfcmim; its match takes the feed width from the schematic and sees the guard ring on VSS through the substrate,
so tests/test_rf_mim_layout.py checks the feed as drawn and the ring's tie in metal. The planted fault `fault_layout` drops the via between the
hold resistor and the RF input spine, and the match fails on every attenuator cell.

Extracted wiring capacitance at the RF ports and each cell's area, from the extraction and match of
`signoff run signoff/atten_core.toml` in the CI run of commit 5fa492b:

| Cell | Area (um²) | INP (fF) | OUTP (fF) | INP to OUTP (fF) |
|---|---|---|---|---|
| att_bt05 | 2914 | 34.6 | 35.7 | 19.4 |
| att_bt1 | 2530 | 21.2 | 22.3 | 10.0 |
| att_bt2 | 6702 | 47.6 | 54.5 | 21.3 |
| att_bt4 | 5945 | 49.3 | 51.8 | 25.3 |
| att_pi8 | 11215 | 45.3 | 58.3 | 15.8 |
| att_pi16 | 7610 | 27.5 | 38.1 | 8.1 |
| att_drv | 14 | | | |
| atten_core | 42434 | | | |
| atten_core6 | 55911 | | | |

The capacitance across each series switch is mostly the fingers' own Metal1, about 0.11 fF per um of width.

## Retune after extraction

The first extraction left the reference state 1.5 dB lossier and the larger bits short (see
`doc/failures.md`). The cells were retuned on the extracted core at the typical corner, 27 C, with the RAIL
held at its trimmed value, and the series inductors were retuned for the typical and slow corners together.

| Element | Before | After |
|---|---|---|
| att_bt05 shunt arm, rppd 2 um wide | 3.26 um long | 3.365 um long |
| att_bt05 MIM | 2.59 um square | 2.4 um square |
| att_bt2 rppd unit, 5 um wide | 0.72 um long | 0.5 um long |
| att_bt2 shunt switch | 17.2 um | 8.8 um |
| att_bt2 MIM | 3.37 um square | 5.16 um square |
| att_bt4 shunt switch | 32.6 um | 17.4 um |
| att_bt4 MIM | 5.88 um square | 8.86 um square |
| att_pi8 rppd unit, 14 um wide | 0.71 um long | 0.5 um long |
| att_pi8 shunt switches | 36.6 um | 54.9 um |
| att_pi8 MIMs | 6.27 um square | 8.66 um square |
| series inductors, input to output | 20, 226, 219, 234, 253, 23 pH | 22, 260, 186, 234, 234, 22 pH |

# Generator cells

The generator's matched devices are three leaf cells, drawn by `layout/generator.py` with the core's drawing
helpers and the kit's PCells, and sized from their schematics in `circuits/`. `make layout` runs it after the
core's script. The Banba core, the op-amp and the DAC stay schematic and instantiate them; the benches include
these three as parents. Each cell has a configuration of kind analog (`signoff/gen_npn.toml`,
`signoff/gen_pair.toml`, `signoff/gen_mirror.toml`) with one row on the cell alone, and its layout key in
`signoff/verta.toml`, so that every whole-circuit row simulates its extraction.

| Cell | Ports | Devices | Plan | Area (um²) |
|---|---|---|---|---|
| gen_npn | A C2 DUM VSS | 16 npn13G2 on A and 128 on C2, each diode-connected with its emitter on VSS; 52 dummies diode-connected on DUM | 14 by 14 units abutted: A at rows and columns 1, 4, 7 and 10 of the 12 by 12 core, a ring of dummies around it; each row has a VSS strip on Metal3 through its emitters and Metal2 tracks for its diode nets, joined by Metal3 spines at the right | 9207 |
| gen_pair | X1 X2 INN INP T VSS | 10 units on INN and 12 on INP, each two hv PMOS fingers of 10u/2u about one drain; a dummy unit at each end | one row, B A B A B ... B mirrored about the middle; gate buses below the row, drain buses above it, the well tap (T) over them and a substrate tie (VSS) below | 2384 |
| gen_mirror | GP VG D0 D1 D2 D3 VDDA VSS | 81 hv PMOS of 3u/7.5u, 66 into VG and 1, 2, 4 and 8 into D0 to D3; 40 dummies | 11 by 11: each code bit point-symmetric about the middle unit, which is D0, and a ring of dummies; each row's well tap is its VDDA strap, its Metal2 tracks carry GP and the drains of its units to Metal3 spines at the right | 11543 |

| Configuration | Row | Limit | Worst, 10 mismatch samples at tt, slow and fast |
|---|---|---|---|
| gen_npn | npn_ptat_error: PTAT slope of ΔV_BE at 10 uA a side, against the A units alone at an eighth of the current | mean ± 3 sigma within ±4.5 % | -3.82 % |
| gen_pair | pair_offset_sigma: input offset on the op-amp's mirror load, held free of mismatch | sigma at most 0.5 mV | 0.330 mV |
| gen_mirror | mirror_ratio_error: worst code bit against the fixed part, per unit | mean + 3 sigma at most 2 % | 1.20 % |

The npn row compares the pair with its own devices at a 1:8 current ratio, because the kit's emission coefficient
(1.018, rising with temperature) puts the slope of every 1:8 pair 7.2 % above k/q·ln 8; the bench prints that
figure too (`kq_error_pct`). Its spread comes from the kit's 10 % area mismatch of each npn13G2 unit, 1.3 % sigma
for 16 against 128 units, and 4.5 % of ΔV_BE is the plan's 25 mV line for mismatch at RAIL.

Magic's netlist of an npn13G2 carries no selft, so self-heating comes back on in the extraction, and the
start-up transient then stalls at 85 C. `make layout` therefore writes the project's netlist of gen_npn,
`build/layout/gen_npn.spice`, as Magic's with selft=0 on every unit, and both configurations that simulate the
array name it under `extracted`. An npn13G2 with no bias stops Newton at 27 and 85 C, so the dummies are
diode-connected on DUM and fed 3.8 uA by a PMOS from GP in gen_banba; the attenuator bench leaves DUM without a
starting value, because Newton from a start near its own solution fails there at 85 C.

The planted fault `fault_npn_unit` wires one A unit of the array to C2, 15 units against 129, and is caught by
the match of gen_npn.

![npn13G2 array](gen_npn_layout.png)

![Input pair](gen_pair_layout.png)

![DAC mirror](gen_mirror_layout.png)

# Replica

The replica is drawn by `layout/draw.py` with the core's switch, resistor row and inverter steps and the same kit
devices, and sized from `circuits/replica.sp`; `make layout` writes `build/layout/replica.gds`. It holds the
series switches' 2 um fingers in a 20 um slice, their 10 kohm gate resistor, a driver held on, the reference of
the 2 dB cell's rppd unit (w=5u l=0.5u, four in series by four in parallel) and the sense resistor. Its
configuration, `signoff/replica.toml`, has one row on the replica alone, and its layout key in
`signoff/verta.toml` and `signoff/verta6.toml` puts its extraction into every whole-circuit row. `make
layout-picture` writes its picture beside the core's.

![Replica](replica_layout.png)

| Item | How it is drawn |
|---|---|
| Reference | every unit in one row at the cells' 6 um pitch and in their orientation, a shorted dummy at each end, tied to REP_F at the left and to the drain at the right; each stage's units in parallel, the stages joined in turn by Metal2 straps over their low and high ends |
| Switch | over the row's drain end, sources down to a Metal2 bus on its substrate taps, drains up to a Metal2 bus, gate bar contacted at its left end, as in the cells |
| Drain | a Metal3 jumper from the reference's last strap up to the drain bus |
| Sense | the sense resistor stands on the drain bus, so that REP_S reads the switch's own bus and the reference takes the jumper |
| Gate network | the gate resistor laid flat between the gate bar and the driver |
| Driver | one inverter of att_drv's devices and steps, its gate on VSS, its VSS rail level with the switch's taps |

The reference's stages are read from the schematic in order from REP_F to the drain, each stage the units that
share its node, so another count of units, or rsil units of the 0.5 dB cell beside the rppd ones, is a change of
the schematic alone; a reference that does not run in series stages from REP_F to the drain stops `make layout`.
The wire-load estimates left the schematic when it was drawn.

The cell is 107.4 by 14.75 um (1584 um²). `signoff run -j 2 signoff/replica.toml` passes the kit's DRC deck and
the match of Magic and netgen, and extracts 13.3 fF on the drain, 8.7 fF on REP_F and 2.1 fF on the gate. Its
row, `replica_ratio`, is the replica's Ron over its reference with the trim's force (1 V behind 1 kohm, about
0.91 mA) and the gate on 0.95 V, at 27 C at every corner as in the trim; the deck sets 27 C with a dc sweep of
one point, which at the fast corner gives the ratio of a run at 27 C and not the one at the corner's 85 C.

| Corner | Ron (ohm) | Reference (ohm) | Ron over reference |
|---|---|---|---|
| tt | 54.149 | 39.938 | 1.3558 |
| slow | 62.963 | 42.532 | 1.4804 |
| fast | 48.243 | 37.344 | 1.2918 |

Its limits, 1.05 to 1.9, are the ratios at 0.95 V that the trim still brings to its target: the 16 codes move
RAIL by about 19 mV a code, and a replica whose gate must move by d reads the typical curve's ratio at
0.95 V - d, with d from -116 mV (a fast generator's lowest code) to +102 mV (a slow generator's highest).

The extraction adds capacitance only, so the trim reads the same dc as on the schematic: `make trim` gives every
code's rail and ratio to four digits as before at tt, slow and fast, the typical die still chooses code 8 at its
target, and the target ratio in `benches/atten.py` stands. `signoff sim signoff/verta.toml atten --corner CORNER
--samples 0` gives the same figures in every printed digit with the drawn replica as with its schematic, at each
corner's three temperatures; at the corner's own temperature:

| Corner | Trim code | Replica ratio | Replica Ron (ohm) | RMS error (dB) |
|---|---|---|---|---|
| tt | 8 | 1.355 | 54.114 | 0.21631 |
| slow | 11 | 1.3631 | 57.975 | 0.21196 |
| fast | 5 | 1.3511 | 50.453 | 0.35797 |
