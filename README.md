# Verta

Verta is a 5-bit differential step attenuator for 25 to 32 GHz in IHP SG13G2, with 0.5 dB steps over a 15.5 dB
range. It sets the amplitude taper of one element in the transmit path of a Ka-band phased-array beamformer.
The attenuator switches are sg13_lv NMOS devices whose gates are driven from a rail that follows temperature,
so that their on-resistance stays flat, and one trim at 27 C sets the rail for the process of each die.

```
 RFIN_P/N ─L─┤0.5├─L─┤ 4 ├─L─┤ 8 ├─L─┤ 2 ├─L─┤ 1 ├─L─ RFOUT_P/N      attenuator core, inductors outside it
                │        │        │        │        │
             drivers, one lv inverter pair a cell, on RAIL ◄── ATT[4:0]
                                   ▲
 VDDA ─► Banba core ─► 4-bit DAC ─► rppd load ─► hv NMOS follower ─► RAIL ─► replica switch ─► rppd reference ─► REP_F
                                                                                      └─► REP_S (the switch drain)
         (npn13G2 1:8,     ▲ TRIM[3:0] through level shifters
          Miller op-amp,
          start-up)
```

## Results

<!-- binding rows, written by make datasheet -->
Every binding row, worst over the corners, temperatures and mismatch samples that it names, from the CI run of commit cf06791 (`.ci/run` on a clean clone, empty HOME, 8 cores, 25 min). The margin is positive where the row is met.

| Row | Limit | Worst | Margin | Simulated on |
|---|---|---|---|---|
| rms_atten_error | at most 0.8 dB | 0.4766 dB | +0.323 dB | extracted core and generator cells |
| rms_phase_error | at most 5 deg | 2.469 deg | +2.53 deg | extracted core and generator cells |
| return_loss | at least 10 dB | 14.57 dB | +4.57 dB | extracted core and generator cells |
| ref_insertion_loss | at most 10 dB | 5.774 dB | +4.23 dB | extracted core and generator cells |
| function_typical | at most 0.8 dB | 0.2256 dB | +0.574 dB | extracted core and generator cells |
| function_corners | at most 0.8 dB | 0.4341 dB | +0.366 dB | extracted core and generator cells |
| phase_margin | at least 55 deg | 57.07 deg | +2.07 deg | generator, its cells extracted |
| startup_settling | at most 1 % | 1.643e-07 % | +1 % | generator, its cells extracted |
| startup_peak | at most 1.25 V | 1.158 V | +0.0915 V | generator, its cells extracted |
| rail_max | at most 1.2 V | 1.153 V | +0.0473 V | generator, its cells extracted |
| collector_max | at most 1.5 V | 0.7566 V | +0.743 V | generator, its cells extracted |
| supply_current | at most 400 uA | 239.8 uA | +160 uA | generator, its cells extracted |
| model_agreement | at most 0.15 dB | 0.04286 dB | +0.107 dB | model, and the extracted core and generator cells |
| logic_bench | at most 0 | 0 | +0 | RTL in Icarus |
| logic_unknowns | at most 0 | 0 | +0 | RTL in Icarus |
| logic_setup_slack | at least 0 ns | 5.174 ns | +5.17 ns | routed block |
| logic_hold_slack | at least 0 ns | 0.1695 ns | +0.17 ns | routed block |
| logic_route_violations | at most 0 | 0 | +0 | routed block |
| core_rms_atten_error | at most 0.8 dB | 0.4199 dB | +0.38 dB | extracted core, schematic generator |

The 6-bit circuit, the drawn generator cells and the replica are held by the project's own rows, at the limits of the specification's rows where one applies, from the same run.

| Configuration | Row | Limit | Worst | Margin | Simulated on |
|---|---|---|---|---|---|
| verta6 | rms_atten_error | at most 0.8 dB | 0.7524 dB | +0.0476 dB | extracted core and generator cells |
| verta6 | rms_phase_error | at most 5 deg | 2.863 deg | +2.14 deg | extracted core and generator cells |
| verta6 | return_loss | at least 10 dB | 12.32 dB | +2.32 dB | extracted core and generator cells |
| verta6 | ref_insertion_loss | at most 10 dB | 9.002 dB | +0.998 dB | extracted core and generator cells |
| verta6 | op_fallbacks | at most 0 | 0 | +0 | extracted core and generator cells |
| verta6 | split_atten_error | at most 0.8 dB | 0.7009 dB | +0.0991 dB | extracted core and generator cells |
| verta6 | split_phase_error | at most 5 deg | 4.042 deg | +0.958 deg | extracted core and generator cells |
| verta6 | split_return_loss | at least 10 dB | 12.15 dB | +2.15 dB | extracted core and generator cells |
| verta6 | split_op_fallbacks | at most 0 | 0 | +0 | extracted core and generator cells |
| verta6 | cosim_state | at least 42 and at most 42 | 42 | +0 | extracted core and generator cells, RTL in Icarus |
| verta6 | cosim_step | at least -0.3 and at most 0.3 dB | 0.1644 dB | +0.136 dB | extracted core and generator cells, RTL in Icarus |
| verta6 | cosim_op_fallbacks | at most 0 | 0 | +0 | extracted core and generator cells, RTL in Icarus |
| verta6 | linearity_ref_compression | at most 1 dB | 0.3196 dB | +0.68 dB | extracted core and generator cells |
| verta6 | linearity_end_state | at most 0.1 dB | 0.042 dB | +0.058 dB | extracted core and generator cells |
| verta6 | linearity_op_fallbacks | at most 0 | 0 | +0 | extracted core and generator cells |
| verta6 | split_atten_error_mismatch | at most 0.8 dB | 0.6557 dB | +0.144 dB | extracted core and generator cells |
| gen_npn | npn_ptat_error | at least -4.5 and at most 4.5 % | -3.821 % | +0.679 % | extracted cell |
| gen_pair | pair_offset_sigma | at most 0.5 mV | 0.3303 mV | +0.17 mV | extracted cell |
| gen_mirror | mirror_ratio_error | at most 2 % | 1.202 % | +0.798 % | extracted cell |
| replica | replica_ratio | at least 1.05 and at most 1.9 | 1.292 | +0.242 | extracted cell |
<!-- end of binding rows -->

`doc/datasheet.md` gives every row of every configuration, the project's own rows too, with its point and the
plots of the main curves, from the same run. The drawn cells pass DRC and LVS. The four planted faults are caught:
`fault_startup` (the start-up injector removed, caught by startup_settling), `fault_model` (the 8 dB cell's series
switches drawn at a tenth of their width, caught by function_typical), `fault_logic` (SDO retimed on the rising
edge, caught by the logic bench) and `fault_layout` (a hold-resistor via dropped, caught by LVS of the core).
The generator's three drawn cells have configurations of their own, and `fault_npn_unit` (one A unit of the
npn13G2 array wired to C2) is caught by LVS of the array.
signoff labels every row of signoff/verta.toml and signoff/verta6.toml "on the schematic" because part of the
generator stays schematic, although the core and the generator's drawn cells in those runs are extracted. The crossings of process, passives, supply and temperature are
recorded in `doc/crossings.md`, the longer mismatch record in `doc/mismatch.md`, the model against the
transistors in `doc/model.md`, the gate supplies compared in `doc/compare.md` and the state-switching time in
`doc/switching.md`, and in `doc/switching6.md` for the 6-bit circuit, and compression and the end state's
attenuation against input power in `doc/linearity.md`. Both whole-circuit configurations run six split corners beside their own, each MOS corner with the resistors and the MIM at opposite kit corners, and `doc/targets.md` lists the last run of each make target with its commit and time.

## Design

The 0.5, 1, 2 and 4 dB cells are bridged-T cells and the 8 dB cell is a Pi cell, after "A 5-bit CMOS attenuator
with low temperature and process variations for Ka-band phased-array applications" (Lei et al., Section 2).
Every circuit is hand-written SPICE in `circuits/`, one subcircuit a file. The attenuator core is drawn with
gdstk from the kit's device cells (`make layout`, described in `doc/layout.md`), and every attenuator row
simulates its extraction, capacitance only. Each phase-compensation MIM of 7 um a side or more (in the 4, 8 and
16 dB cells) is the kit's RF MIM, whose model carries the plate, feed and skin inductance and the substrate, and
the leaf cells and both assembled cores pass the kit's DRC and the match. The rail generator's matched devices, the npn13G2 array, the
op-amp's input pair and the DAC's mirror, are drawn and extracted too, and so is the replica; the rest of the
generator and the inductors stay schematic.
The control logic verta_ctrl (`rtl/verta_ctrl.sv`) is synthesisable SystemVerilog on the kit's 1.2 V cells. It
loads ATT from an 8-bit serial frame on LE, or from D in parallel mode, and discards frames of other lengths with
ERR raised. MODE6, strapped per die, sets its width: low with this 5-bit core, which takes ATT[4:0] while ATT[5]
stays low, and high with the 6-bit core, which takes ATT[5:0] from frame bit 5 and D[5]. The Python model
(`verta/model.py`) predicts each state's S-parameters and noise figure from block runs at the same corner, and
reads each cell from the netlist that signoff simulates, so the extracted wiring capacitance is in it.
`doc/datasheet.md` is the datasheet.

The 6-bit version (31.5 dB) adds a 16 dB Pi cell, att_pi16, after the 8 dB cell in a core and top of its own
(`circuits/atten_core6.sp` and `circuits/verta_top6.sp`), with the same generator, trim and replica and
series inductors fitted for its cascade. `signoff/verta6.toml` holds it to the limits of the 5-bit rows, and
to verta_ctrl, strapped for 6 bits, loading state 42 into it at the typical corner. `doc/budgets.md` gives the
choice of its 16 dB bit.

![Attenuator core](doc/core_layout.png)

## Use

The project needs ngspice, KLayout, Icarus Verilog, Yosys and the OpenROAD flow scripts in `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all
that failed is on the pending list.

```
make sim CORNER=tt TEMP=27 STATE=21
make test
```

The first runs one state through the whole circuit after the trim and prints its attenuation, phase and return
loss at each frequency. The second runs the unit tests. The other targets are:

| Target | Does |
|---|---|
| `make size` | measures Ron and Coff of the switch against width and V_GS into `doc/sizing.md` |
| `make sweep` | runs all 32 states at every corner of `signoff/verta.toml`, the split corners among them, and at -45, 27 and 85 C into `doc/sweep.md` |
| `make trim CORNER=ff` | prints the trim search of one corner |
| `make reference` | runs the sensitivity of the errors to Ron and to each material, and the trim reference at the resistor corners, into `doc/reference.md` |
| `make layout` | draws the core and the generator's three cells into `build/layout/` (KLayout makes the kit's device cells) |
| `make extract` | extracts the drawn cells into `build/extracted/` |
| `make layout-picture` | draws `doc/core_layout.png` and a picture of each generator cell |
| `make crossings` | runs the benches at the crossings of process, passives, supply and temperature into `doc/crossings.md` |
| `make mismatch` | runs 100 mismatch samples a point into `doc/mismatch.md`, or the 6-bit attenuator's into `doc/mismatch6.md` with `BITS=6` |
| `make model` | runs the model beside the transistors at the typical corner into `doc/model.md`, with a 1000-die estimate |
| `make compare` | compares gates on a fixed supply, on the untrimmed rail and on the trimmed rail into `doc/compare.md` |
| `make switching` | runs the state-switching transient at the three corners into `doc/switching.md` |
| `make linearity` | sweeps the available input power through the reference and end states at every corner, with a two-tone intercept at tt, into `doc/linearity.md` |
| `python3 scripts/targets.py CLONE` | runs each make target once in a fresh clone and records its commit, time and exit status in `doc/targets.md` |
| `make cosim` | runs the co-simulation of verta_ctrl and the whole circuit at the three corners with `signoff sim` |
| `make touchstone CORNER=tt TEMP=27` | writes each state's 4-port S-parameters as .s4p files into `build/touchstone/` |
| `python3 scripts/bit16.py` | compares the 16 dB bit as one Pi cell and as two 8 dB cells over the 64 states; `--tune` fits the 6-bit inductors |
| `make datasheet` | writes `doc/datasheet.md`, its plots and the results tables above from the last `signoff run` of every configuration |

`make sim`, `make sweep`, `make touchstone`, `make switching`, `make linearity`, `make cosim` and `make mismatch` take `BITS=6` for the 6-bit
circuit, whose states run from 0 to 63 (`make sim BITS=6 STATE=63`); its sweep goes into `doc/sweep6.md` and its
switching record into `doc/switching6.md`. Every target that simulates the attenuator reads the extracted cells,
so it runs `make extract` first.
`make datasheet` runs `signoff run` on each configuration whose results are missing. CI runs `.ci/run`,
which draws the core and the generator cells and runs `signoff run` on every configuration in `signoff/`.

## Files

| Folder | Holds |
|---|---|
| circuits | attenuator cells, drivers, inductor model, replica, generator blocks, the 5-bit and 6-bit cores and tops |
| benches | the attenuator, core, model, logic, flow, switching, linearity and co-simulation benches and the generator decks |
| rtl, tb, flow | verta_ctrl, its Icarus testbench, and its flow configuration and constraints |
| layout | the core's and the generator cells' gdstk scripts and their two KLayout helpers |
| verta | the model, reduction, figures, cell cascade, trim choice, settling, envelope and linearity measurements, and kit set-up |
| scripts | size, sim, sweep, trim, reference, crossings, mismatch, model, compare, switching, linearity, touchstone and datasheet |
| signoff | the configurations, the copied limits and the pending list |
| tests | unit tests, their inputs in tests/cases, the planted faults in tests/faults |
| doc | datasheet, design review, design failures, budgets, layout, sizing, and the records of the make targets |
