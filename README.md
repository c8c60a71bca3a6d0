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
 VDDA ─► Banba core ─► 4-bit DAC ─► rppd load ─► hv NMOS follower ─► RAIL ─► replica switch ─► REP_F/REP_S
         (npn13G2 1:8,     ▲ TRIM[3:0] through level shifters
          Miller op-amp,
          start-up)
```

The 0.5, 1, 2 and 4 dB cells are bridged-T cells and the 8 dB cell is a Pi cell, after "A 5-bit CMOS attenuator
with low temperature and process variations for Ka-band phased-array applications" (Lei et al., Section 2).
Every circuit is hand-written SPICE in `circuits/`, one subcircuit a file. The attenuator core is drawn with
gdstk from the kit's device cells (`make layout`, described in `doc/layout.md`), and every attenuator row
simulates its extraction, capacitance only. The rail generator, the replica and the inductors stay schematic.
The control logic (verta_ctrl), the Python model and the datasheet are not built yet; `signoff/pending` lists
them.

![Attenuator core](doc/core_layout.png)

## Results

The extracted column comes from the CI run of commit 9d3a300 on a clean clone: `signoff run
signoff/verta.toml` and, for the core row, `signoff run signoff/atten_core.toml`. The schematic column comes
from `signoff sim signoff/verta.toml atten --schematic -j 8` on the same circuits, which drops the extraction
and, since the drawn cells lost their wire-load estimates, simulates them with no wiring at all. The cells and
inductors were retuned on the extraction, so the schematic now misses the attenuator rows. Rows with mismatch
take 10 fixed-seed samples at each corner. The generator is not drawn, so its rows have one figure, from the same
CI run, and the last column gives the point of the extracted figure or of that one.
signoff labels every row of this configuration "on the schematic" because the generator is schematic, although
the drawn cells in those runs are extracted.

| Row | Limit | Schematic | Extracted core | Where |
|---|---|---|---|---|
| RMS attenuation error, with mismatch | at most 0.8 dB | 1.353 dB | 0.529 dB | slow, 27 C, a die trimmed at code 15 |
| RMS phase error, with mismatch | at most 5 deg | 14.09 deg | 3.99 deg | slow, -45 C, the same die |
| Return loss, every state | at least 10 dB | 9.45 dB | 10.70 dB | slow, -45 C, the same die |
| Reference-state loss at 32 GHz | at most 10 dB | 4.31 dB | 6.01 dB | slow, 3.0 V, 85 C |
| Whole circuit at the typical corner (function_typical) | at most 0.8 dB | 1.061 dB | 0.199 dB | tt, 3.3 V, 27 C |
| Whole circuit at every corner (function_corners) | at most 0.8 dB | 1.271 dB | 0.502 dB | slow MOS with fast passives, 3.6 V, 85 C |
| Core alone, every corner (core_rms_atten_error) | at most 0.8 dB | | 0.452 dB | fast, 3.6 V, 85 C |
| Op-amp loop phase margin | at least 55 deg | 64.6 deg | | fast MOS with slow HBT, -45 C |
| Rail settling error 5 us after the supply ramp | at most 1 % | 2e-8 % | | fast MOS with slow HBT, 85 C |
| Rail peak during start-up | at most 1.25 V | 1.152 V | | fast MOS with slow HBT, 85 C |
| VDDA at which the rail starts (startup_supply) | at most 2.7 V | 1.77 V | | slow MOS with fast passives, -45 C |
| Highest rail over 16 codes, with mismatch | at most 1.2 V | 1.125 V | | fast, 85 C |
| Highest rail, fast MOS with slow HBT, mean plus 3 sigma | at most 1.2 V | 1.157 V | | 3.6 V, 85 C |
| Highest npn13G2 collector, with mismatch | at most 1.5 V | 0.760 V | | slow, -45 C |
| Generator supply current | at most 400 uA | 137 uA | | tt, 3.3 V, 27 C |

Both stretch rows are missed on the extracted core in the same run, by the die trimmed at its upper limit:
0.529 dB against 0.5 dB, and 3.99 deg against 3 deg. DRC and LVS pass on every drawn cell, and both planted
faults (`fault_startup`, `fault_layout`) are caught. The model agreement, logic and flow rows have no bench
yet. The crossings of process, passives, supply and temperature are recorded in `doc/crossings.md`, and the
longer mismatch record in `doc/mismatch.md`.

## Use

The project needs ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

```
make sim CORNER=tt TEMP=27 STATE=21
make test
```

The first runs one state through the whole circuit after the trim and prints its attenuation, phase and return
loss at each frequency. The second runs the unit tests. `make size` measures the switches and writes
`doc/sizing.md`, `make sweep` runs all 32 states at every corner and temperature into `doc/sweep.md`, and
`make trim CORNER=ff` prints the trim search. These three simulate the drawn cells from their extraction, which
`make extract` writes into `build/extracted/` after `make layout` has drawn the core (KLayout makes the kit's
device cells), `make layout-picture` writes
`doc/core_layout.png`, `make crossings` writes `doc/crossings.md`, and `make mismatch` writes
`doc/mismatch.md` from 100 samples a point. CI runs `.ci/run`, which draws the core and runs `signoff run` on
both configurations in `signoff/`.

## Files

| Folder | Holds |
|---|---|
| circuits | attenuator cells, drivers, inductor model, replica, generator blocks, core and top |
| benches | the attenuator and core command benches and the generator decks |
| layout | the core's gdstk script and its two KLayout helpers |
| verta | reduction, figures, trim choice, settling measurement and kit set-up |
| scripts | size, sim, sweep, trim, crossings and mismatch |
| signoff | the two configurations, their copied limits and the pending list |
| tests | unit tests, their inputs in tests/cases, the planted faults in tests/faults |
| doc | design review, design failures, budgets, layout, sizing, sweep, crossing and mismatch records |
