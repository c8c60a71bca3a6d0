# Linearity

The switches see the whole carrier: the series switches of the reference state carry it on their gates, which float
at RF behind 10 kohm, and the off switches of the end state hold it across drain and source with their gates at 0
V. This record gives the reference state's input 1 dB compression point and the largest input at which state 63's
attenuation, its gain under the reference state's at the same input, stays within 0.1 dB of its small-signal value,
at every corner. The design review asks for both.

## Bench

`benches/linearity.py` runs the whole circuit in one ngspice run at a point: the trim search at 27 C and 3.3 V as
in the attenuator bench, then the point's temperature, supply and trim code, the S-parameter sweep of the reference
state and state 63, and one transient a state. Each input carries a 28 GHz sine behind the 50 ohm of its port, the
two in opposite phase, and both outputs are loaded by 50 ohm. A side's source of open-circuit amplitude V behind 50
ohm makes V^2/(400 ohm) available, and the available input power is that of the differential source, the sum of the
two sides'. The gain is the differential output amplitude over V, which is the transducer gain into the 100 ohm
differential load and equals |Sdd21| at small signal.

The transient steps the available power from -10 to +16 dBm in 2 dB steps, and to +14 dBm in state 63, since state
31 above that creeps by tenths of a dB over several ns after each step. Each step ramps in 0.1 ns along a
smoothstep, waits 0.1 ns, 0.15 ns above -5 dBm, 0.3 ns above +5 dBm, 0.8 ns above +10 dBm, and then takes two
windows of 3 carrier periods: the fundamental of the later one, from a DFT on a cubic-spline resampling
(`verta/linearity.py`), is the step's output, and the run fails if the earlier one differs from it by more than
0.005 dB, or 0.02 dB above +14 dBm. The first step is the small-signal reference; it lies within 0.033 dB of
|Sdd21| from the sweep at every corner. The transient uses trapezoidal integration at reltol 3e-4 and KLU, as the
switching bench does; at tt the changes at +10 dBm moved by less than 0.015 dB at reltol 1e-4.

## Results

| Corner | VDDA (V) | VDDD (V) | Temperature (C) | Reference gain (dB) | State 63 (dB) | Input P1dB (dBm) | State 63 within 0.1 dB to (dBm) | Rail shift (mV) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 27 | -8.52 | 31.65 | +13.8 | +5.2 | 4.4 | 393 |
| slow | 3.0 | 1.08 | -45 | -8.77 | 32.08 | +14.3 | +3.3 | 1.8 | 420 |
| fast | 3.6 | 1.32 | 85 | -8.56 | 30.66 | +13.1 | +6.1 | 8.2 | 489 |
| tt_rbcs_cwcs | 3.3 | 1.20 | 27 | -8.25 | 32.09 | +13.7 | +5.6 | 4.5 | 699 |
| tt_rwcs_cbcs | 3.3 | 1.20 | 27 | -8.82 | 31.13 | +13.8 | +5.3 | 4.3 | 481 |
| slow_rbcs_cwcs | 3.0 | 1.08 | 27 | -8.33 | 32.04 | +13.7 | +4.1 | 4.3 | 484 |
| slow_rwcs_cbcs | 3.0 | 1.08 | 27 | -8.93 | 31.04 | +13.6 | +4.3 | 4.0 | 450 |
| fast_rbcs_cwcs | 3.6 | 1.32 | 27 | -8.15 | 32.24 | +13.7 | +5.8 | 5.0 | 435 |
| fast_rwcs_cbcs | 3.6 | 1.32 | 27 | -8.67 | 31.31 | +13.8 | +6.1 | 4.9 | 443 |

The lowest input P1dB is +13.1 dBm, at fast. The lowest input at which state 63 leaves 0.1 dB is +3.3 dBm, at slow.
tt_rbcs_cwcs ran again with `klu method=trap reltol=1e-4` in place of the bench's `klu method=trap reltol=3e-4`
(`scripts/linearity.py --corners`), for the cause that doc/failures.md (Linearity) gives.

![Output power against available input power](linearity6.png)

## Two tones

At tt, two tones of equal available power at 27.8 and 28.2 GHz, measured over 5 ns windows, which hold whole
periods of both tones and of their third-order products at 27.4 and 28.6 GHz. The intercept is taken from the
larger product and the smaller tone. At -6 dBm a tone the products of the reference state lay 65 to 80 dB below the
tones and 15 dB apart, near the solver's floor, so the two levels start at 0 dBm.

| State | Each tone (dBm) | Larger product below the smaller tone (dB) | IIP3, each tone (dBm) |
|---|---|---|---|
| 0 | 0 | 49.6 | +24.8 |
| 0 | +4 | 39.9 | +24.0 |
| 63 | 0 | 42.5 | +21.3 |
| 63 | +4 | 52.1 | +30.1 |

## Run

Made by `python3 scripts/linearity.py --bits 6` (`make linearity BITS=6`) outside signoff, on commit 5d6646b, at
the corners of signoff/verta6.toml. Every figure comes from the transistors: the attenuator cells, the generator's
npn13G2 array, input pair and mirror, and the replica from their extraction (`make extract`), and the rest of the
generator and the inductors from their schematics, with the kit's corner models and no mismatch. `signoff sim
signoff/verta6.toml linearity6 --corner CORNER` runs the bench of the rows, which steps through -10, 0, +5, +10,
+15 dBm, state 63 to +5 dBm.
