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

The transient steps the available power from -10 to +20 dBm in 2 dB steps, and to +14 dBm in state 31, which above
that creeps by tenths of a dB over several ns after each step. Each step ramps in 0.1 ns along a smoothstep, waits
0.1 ns, 0.15 ns above -5 dBm, 0.3 ns above +5 dBm, 0.8 ns above +10 dBm, and then takes two windows of 3 carrier
periods: the fundamental of the later one, from a DFT on a cubic-spline resampling (`verta/linearity.py`), is the
step's output, and the run fails if the earlier one differs from it by more than 0.005 dB, or 0.02 dB above +14
dBm. The first step is the small-signal reference; it lies within 0.048 dB of |Sdd21| from the sweep at every
corner. The transient uses trapezoidal integration at reltol 3e-4 and KLU, as the switching bench does; at tt the
changes at +10 dBm moved by less than 0.015 dB at reltol 1e-4.

## Results

| Corner | VDDA (V) | VDDD (V) | Temperature (C) | Reference gain (dB) | State 31 (dB) | Input P1dB (dBm) | State 31 within 0.1 dB to (dBm) | Rail shift (mV) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 27 | -5.18 | 15.59 | +14.5 | +3.5 | 19.1 | 277 |
| slow | 3.0 | 1.08 | -45 | -5.21 | 15.53 | +15.5 | +1.6 | 12.7 | 273 |
| fast | 3.6 | 1.32 | 85 | -5.25 | 15.36 | +13.3 | +4.5 | 28.1 | 279 |
| fast_hbt_slow | 3.6 | 1.32 | 85 | -5.24 | 15.39 | +13.3 | +4.5 | 28.2 | 296 |
| slow_passives_fast | 3.6 | 1.32 | 27 | -5.22 | 15.46 | +14.9 | +2.6 | 21.2 | 342 |
| tt_rbcs_cwcs | 3.3 | 1.20 | 27 | -5.05 | 16.02 | +14.4 | +3.2 | 18.9 | 323 |
| tt_rwcs_cbcs | 3.3 | 1.20 | 27 | -5.33 | 15.17 | +14.6 | +3.8 | 19.4 | 322 |
| slow_rbcs_cwcs | 3.0 | 1.08 | 27 | -5.12 | 15.95 | +14.8 | +1.8 | 17.7 | 306 |
| slow_rwcs_cbcs | 3.0 | 1.08 | 27 | -5.41 | 15.09 | +14.9 | +2.4 | 18.1 | 294 |
| fast_rbcs_cwcs | 3.6 | 1.32 | 27 | -4.98 | 16.12 | +13.9 | +4.3 | 20.9 | 298 |
| fast_rwcs_cbcs | 3.6 | 1.32 | 27 | -5.23 | 15.29 | +14.1 | +4.7 | 21.5 | 462 |

The lowest input P1dB is +13.3 dBm, at fast_hbt_slow. The lowest input at which state 31 leaves 0.1 dB is +1.6 dBm,
at slow. fast_rwcs_cbcs ran with `klu method=trap reltol=1e-4`, since its transient with the bench's `klu
method=trap reltol=3e-4` stopped on a time step too small.

![Output power against available input power](linearity.png)

## Two tones

At tt, two tones of equal available power at 27.8 and 28.2 GHz, measured over 5 ns windows, which hold whole
periods of both tones and of their third-order products at 27.4 and 28.6 GHz. The intercept is taken from the
larger product and the smaller tone. At -6 dBm a tone the products of the reference state lay 65 to 80 dB below the
tones and 15 dB apart, near the solver's floor, so the two levels start at 0 dBm.

| State | Each tone (dBm) | Larger product below the smaller tone (dB) | IIP3, each tone (dBm) |
|---|---|---|---|
| 0 | 0 | 51.8 | +25.9 |
| 0 | +4 | 39.3 | +23.7 |
| 31 | 0 | 47.9 | +23.9 |
| 31 | +4 | 44.4 | +26.2 |

## Run

Made by `python3 scripts/linearity.py` (`make linearity`) outside signoff, on commit b7972ce and commit 316850f
(fast_rwcs_cbcs on commit 316850f), at the corners of signoff/verta.toml. Every figure comes from the transistors:
the attenuator cells and the generator's npn13G2 array, input pair and mirror from their extraction (`make
extract`), and the rest of the generator, the replica and the inductors from their schematics, with the kit's
corner models and no mismatch. `signoff sim signoff/verta.toml linearity --corner CORNER` runs the bench of the
rows, which steps through -10, 0, +5, +10, +15 dBm, state 31 to +5 dBm.
