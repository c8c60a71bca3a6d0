# Core layout

The attenuator core is drawn by `make layout`, which runs `layout/draw.py`. The script takes every device from
the kit's PCells (nmos, pmos, rppd, rsil, cmim, ptap1 and ntap1, made static by one batch KLayout run in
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
switch and, furthest from the RF path, the dc hold and gate resistors.

| Item | How it is drawn |
|---|---|
| Series and shunt switches | 2 um fingers; sources down to a Metal2 bus beyond the gate ends, drains up to one above, gate bar below the sources and contacted at its end |
| Resistor units | every unit of a cell's ratio in one row with the same pitch, a shorted dummy at each end tied to the RF net above it |
| Matching | P and N halves mirrored about one line; all switch fingers vertical in both halves |
| Substrate ties | a ptap1 row under every switch and beside each hold resistor, joined to a VSS spine on Metal3 |
| RF ports | Metal2 spines at the left and right edges of each half |
| GSER, GSH | a Metal3 spine at the right edge joins both halves' gate resistors; GSH is on the shunt gate resistor |
| Driver (att_drv) | two lv inverters side by side, nmos over a VSS rail with a ptap1, pmos in one NWell under a RAIL rail with an ntap1 |

A Pi cell with a short row, such as att_pi16 with four series units and one shunt unit a side, spreads the
pitch of its units so that the first switch across the halves and its gate resistor clear the second switch.
Its halves also reach past the second switch's gate resistor, which would otherwise cross the GSER spine at the
right edge and short GSH to GSER. The rule leaves the other cells as they were drawn before (compared polygon
by polygon).

## Checks

`signoff run signoff/atten_core.toml` runs the kit's KLayout DRC deck and a Magic and netgen match on each
drawn leaf cell, and extracts capacitance only. The planted fault `fault_layout` drops the via between the
hold resistor and the RF input spine, and the match fails on every attenuator cell.

Extracted wiring capacitance at the RF ports, from `signoff extract signoff/atten_core.toml`:

| Cell | Area (um²) | INP (fF) | OUTP (fF) | INP to OUTP (fF) |
|---|---|---|---|---|
| att_bt05 | 2869 | 29.7 | 30.5 | 16.0 |
| att_bt1 | 2647 | 20.7 | 21.7 | 9.8 |
| att_bt2 | 6723 | 47.6 | 54.5 | 21.3 |
| att_bt4 | 5430 | 49.3 | 50.7 | 25.3 |
| att_pi8 | 9778 | 44.1 | 57.1 | 15.8 |
| att_pi16 | 6711 | 24.7 | 34.4 | 8.1 |
| att_drv | 14 | | | |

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
