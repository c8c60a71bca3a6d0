# State switching

A state change moves the gates of up to five switch pairs through 10 kohm gate resistors, and the series gates that
turn on draw their charge from RAIL. The rail sags and recovers on the generator's loop, and the switches that are
on follow it, so the attenuation keeps moving long after the gates have reached RAIL. The switching time is taken
from the 50% point of the ATT edge to the last moment at which the RF output lies outside 0.1 dB of its final
value. The design review asks for it at the three corners (R15).

## Bench

`benches/switching.py` runs the whole circuit in one ngspice run at a point. The trim search runs at 27 C and 3.3 V
as in the attenuator bench, and the point's temperature, supply and trim code are then set. A transient drives the
five ATT pins through 1 kohm from sources at the point's VDDD level with 100 ps edges, from state 31 to state 0 at
2 ns and back to state 31 at 302 ns, and ends at 602 ns. Both inputs carry a 28.5 GHz carrier of 0.1 V open-circuit
amplitude, in opposite phase, behind the 50 ohm of the ports, and both outputs are loaded by 50 ohm.

The carrier is continuous from 1.5 ns before to 2 ns after each edge. After that it comes in bursts of 0.3 ns with
0.2 ns smoothstep ramps, every 10 ns for the first 100 ns after the edge and every 25 ns after that, because a
continuous carrier through the tail would cost more than half an hour of CPU a step. The RF path settles within a
ramp's length while the rail moves over tens of ns, so each burst reads the attenuation of its instant, and a
crossing of the band that falls between two bursts is interpolated in dB. `verta/envelope.py` takes the amplitude
of the differential output with a 2-period sliding DFT on a cubic-spline resampling and skips the first 0.15 ns of
each burst. The final value is the mean over the last 50 ns of each step, which must itself be flat to 0.025 dB or
the run fails.

The transient uses trapezoidal integration and KLU. At reltol 3e-4 state 31 reads 0.08 dB below its .sp value at
the carrier frequency, against 0.34 dB at reltol 1e-3, and the 31 to 0 switching time at tt moved by less than 1 ns
between the two.

## Results

| Corner | VDDA (V) | VDDD (V) | Temperature (C) | 31 to 0 (ns) | 0 to 31 (ns) | Rail dip (mV) | Step 31 to 0 (dB) | Back at 31 (dB) | Trim code | Rail before (V) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 27 | 97.3 | 21.1 | 127 | -15.679 | -0.005 | 8 | 0.950 | 445 |
| slow | 3.0 | 1.08 | -45 | 106.7 | 32.3 | 109 | -15.856 | -0.005 | 11 | 0.951 | 450 |
| fast | 3.6 | 1.32 | 85 | 82.2 | 14.2 | 148 | -15.255 | -0.005 | 5 | 0.953 | 476 |

The switching time of a corner is the longer of its two steps. The rail dip is the larger of the two steps', from
the rail before the edge to its lowest point. The step column is the settled attenuation of state 0 less that of
state 31, and the back-at-31 column compares state 31 at the end of the run with state 31 before the first edge.

![Output level and RAIL after a state change](switching.png)

## Run

Made by `python3 scripts/switching.py` (`make switching`) outside signoff, on commit 5d6646b. The attenuator cells,
the generator's npn13G2 array, input pair and mirror, and the replica come from their extraction (`make extract`),
and the rest of the generator and the inductors from their schematics, with the kit's corner models and no
mismatch. `signoff sim signoff/verta.toml switching --corner CORNER` runs the same bench under signoff.
