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
Every circuit is hand-written SPICE in `circuits/`, one subcircuit a file. The control logic (verta_ctrl), the
Python model, the core layout and the datasheet are not built yet; `signoff/pending` lists them.

## Results

All figures below come from one run of `signoff run signoff/verta.toml` on the schematic, with estimated wire
loads of a few fF a node and no extracted layout. Rows with mismatch take 10 fixed-seed samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| RMS attenuation error, with mismatch | at most 0.8 dB | 0.206 dB | slow, 27 C |
| RMS phase error, with mismatch | at most 5 deg | 3.20 deg | slow, 27 C |
| Return loss, every state | at least 10 dB | 13.2 dB | fast, 85 C |
| Reference-state loss at 32 GHz | at most 10 dB | 4.83 dB | slow, 3.0 V, 85 C |
| Whole circuit at the typical corner (function_typical) | at most 0.8 dB | 0.103 dB | tt, 3.3 V, 27 C |
| Whole circuit at every corner (function_corners) | at most 0.8 dB | 0.142 dB | fast MOS with slow HBT, -45 C |
| Op-amp loop phase margin | at least 55 deg | 64.7 deg | fast MOS with slow HBT, -45 C |
| Rail settling error 5 us after the supply ramp | at most 1 % | 2e-8 % | tt, -45 C |
| Rail peak during start-up | at most 1.25 V | 1.144 V | fast MOS with slow HBT, 85 C |
| Highest rail over 16 codes, with mismatch | at most 1.2 V | 1.125 V | fast, 85 C |
| Highest rail, fast MOS with slow HBT, mean plus 3 sigma | at most 1.2 V | 1.157 V | 3.6 V, 85 C |
| Highest npn13G2 collector, with mismatch | at most 1.5 V | 0.760 V | slow, -45 C |
| Generator supply current | at most 400 uA | 137 uA | tt, 3.3 V, 27 C |

The stretch row of 3 deg RMS phase error is missed at the slow corner on the same run. The model agreement,
logic and flow rows have no bench yet.

## Use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

```
make sim CORNER=tt TEMP=27 STATE=21
make test
```

The first runs one state through the whole circuit after the trim and prints its attenuation, phase and return
loss at each frequency. The second runs the unit tests. `make size` measures the switches and writes
`doc/sizing.md`, `make sweep` runs all 32 states at every corner and temperature into `doc/sweep.md`, and
`make trim CORNER=ff` prints the trim search. CI runs `.ci/run`.

## Files

| Folder | Holds |
|---|---|
| circuits | attenuator cells, drivers, inductor model, replica, generator blocks, core and top |
| benches | the attenuator command bench and the generator decks |
| verta | reduction, figures, trim choice, settling measurement and kit set-up |
| scripts | size, sim, sweep and trim |
| signoff | the configuration, the copied limits and the pending list |
| tests | unit tests, their inputs in tests/cases |
| doc | design review, design failures, budgets, sizing and sweep records |
