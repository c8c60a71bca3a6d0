# Linearity

The switches see the whole carrier: the series switches of the reference state carry it on their gates, which float
at RF behind 10 kohm, and the off switches of the end state hold it across drain and source with their gates at 0
V. This record gives the reference state's input 1 dB compression point and the largest input at which state 31's
attenuation, its gain under the reference state's at the same input, stays within 0.1 dB of its small-signal value,
at every corner. The design review asks for both.

## Bench

`benches/linearity.py` runs the whole circuit in one ngspice run at a point: the trim search at 27 C and 3.3 V as
in the attenuator bench, then the point's temperature, supply and trim code, the S-parameter sweep of the reference
state and state 31, and one transient a state. Each input carries a 28 GHz sine behind the 50 ohm of its port, the
two in opposite phase, and both outputs are loaded by 50 ohm. A side's source of open-circuit amplitude V behind 50
ohm makes V^2/(400 ohm) available, and the available input power is that of the differential source, the sum of the
two sides'. The gain is the differential output amplitude over V, which is the transducer gain into the 100 ohm
differential load and equals |Sdd21| at small signal.

The transient steps the available power from -10 to +18 dBm in 2 dB steps, and to +14 dBm in state 31, since state
31 above that creeps by tenths of a dB over several ns after each step. Each step ramps in 0.1 ns along a
smoothstep, waits 0.1 ns, 0.15 ns above -5 dBm, 0.3 ns above +5 dBm, 0.8 ns above +10 dBm, and then takes two
windows of 3 carrier periods: the fundamental of the later one, from a DFT on a cubic-spline resampling
(`verta/linearity.py`), is the step's output, and the run fails if the earlier one differs from it by more than
0.005 dB, or 0.02 dB above +14 dBm. The first step is the small-signal reference; it lies within 0.019 dB of
|Sdd21| from the sweep at every corner. The transient uses trapezoidal integration at reltol 3e-4 and KLU, as the
switching bench does; at tt the changes at +10 dBm moved by less than 0.015 dB at reltol 1e-4.

## Results

| Corner | VDDA (V) | VDDD (V) | Temperature (C) | Reference gain (dB) | State 31 (dB) | Input P1dB (dBm) | State 31 within 0.1 dB to (dBm) | Rail shift (mV) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 27 | -5.51 | 15.68 | +14.2 | +6.6 | 10.9 | 359 |
| slow | 3.0 | 1.08 | -45 | -5.58 | 15.84 | +15.0 | +5.6 | 6.3 | 362 |
| fast | 3.6 | 1.32 | 85 | -5.59 | 15.25 | +13.3 | +6.5 | 17.4 | 417 |
| fast_hbt_slow | 3.6 | 1.32 | 85 | -5.57 | 15.27 | +13.3 | +6.6 | 17.5 | 439 |
| slow_passives_fast | 3.6 | 1.32 | 27 | -5.48 | 15.37 | +14.6 | +6.5 | 11.8 | 425 |
| tt_rbcs_cwcs | 3.3 | 1.20 | 27 | -5.35 | 15.95 | +14.2 | +6.6 | 10.9 | 401 |
| tt_rwcs_cbcs | 3.3 | 1.20 | 27 | -5.69 | 15.39 | +14.2 | +6.7 | 11.0 | 461 |
| slow_rbcs_cwcs | 3.0 | 1.08 | 27 | -5.39 | 15.91 | +14.5 | +6.1 | 9.7 | 465 |
| slow_rwcs_cbcs | 3.0 | 1.08 | 27 | -5.74 | 15.35 | +14.5 | +6.0 | 9.8 | 400 |
| fast_rbcs_cwcs | 3.6 | 1.32 | 27 | -5.31 | 16.01 | +13.8 | +6.9 | 12.4 | 403 |
| fast_rwcs_cbcs | 3.6 | 1.32 | 27 | -5.63 | 15.46 | +13.9 | +7.1 | 12.7 | 391 |

The lowest input P1dB is +13.3 dBm, at fast. The lowest input at which state 31 leaves 0.1 dB is +5.6 dBm, at slow.

![Output power against available input power](linearity.png)

## Two tones

At tt, two tones of equal available power at 27.8 and 28.2 GHz, measured over 5 ns windows, which hold whole
periods of both tones and of their third-order products at 27.4 and 28.6 GHz. The intercept is taken from the
larger product and the smaller tone. At -6 dBm a tone the products of the reference state lay 65 to 80 dB below the
tones and 15 dB apart, near the solver's floor, so the two levels start at 0 dBm.

| State | Each tone (dBm) | Larger product below the smaller tone (dB) | IIP3, each tone (dBm) |
|---|---|---|---|
| 0 | 0 | 52.1 | +26.1 |
| 0 | +4 | 41.4 | +24.7 |
| 31 | 0 | 49.8 | +24.9 |
| 31 | +4 | 57.7 | +32.8 |

## Run

Made by `python3 scripts/linearity.py` (`make linearity`) outside signoff, on commit 5d6646b, at the corners of
signoff/verta.toml. Every figure comes from the transistors: the attenuator cells, the generator's npn13G2 array,
input pair and mirror, and the replica from their extraction (`make extract`), and the rest of the generator and
the inductors from their schematics, with the kit's corner models and no mismatch. `signoff sim signoff/verta.toml
linearity --corner CORNER` runs the bench of the rows, which steps through -10, 0, +5, +10, +15 dBm, state 31 to +5
dBm.
