# State switching, 6 bits

The 6-bit circuit switches as the 5-bit one does (State switching): a state change moves the gates of up to six
switch pairs through 10 kohm gate resistors, the series gates that turn on draw their charge from RAIL, and the
rail sags and recovers on the generator's loop. The switching time is taken from the 50% point of the ATT edge to
the last moment at which the RF output lies outside 0.1 dB of its final value. State 63 to state 0 is the largest
change of level. The carry from state 32 to state 31 moves all six bits as well: the 16 dB cell lets go while the
five small cells take over, and whichever side is faster, the output passes for a moment towards state 0 or towards
state 63. The carry excursion is the largest distance of the output level beyond both end states, over the carry
and its return.

## Bench

`benches/switching.py --bits 6` runs the whole 6-bit circuit in one ngspice run at a point, with the trim, ports,
carrier, bursts, envelope and solver settings of the 5-bit bench (State switching, Bench). After the trim and the
point's start come two transients of 602 ns: the first from state 63 to state 0 at 2 ns and back at 302 ns, the
second from state 32 to state 31 and back at the same times, each from its own operating point. The six ATT pins
are driven through 1 kohm from sources at the point's VDDD level with 100 ps edges, all at the same instant, so
that the carry excursion comes from the drivers and cells alone. The carrier is continuous from 1.5 ns before to 15
ns after each edge, longer than in the 5-bit bench, and the run fails when an excursion has not passed its peak by
then or a later burst lies further out. The excursion is the largest distance of the output level above the louder
end state or below the quieter one, over both carry steps.

## Results

| Corner | VDDA (V) | VDDD (V) | Temperature (C) | 63 to 0 (ns) | 0 to 63 (ns) | 32 to 31 (ns) | 31 to 32 (ns) | Rail dip (mV) | Carry excursion (dB) | Step 63 to 0 (dB) | Step 32 to 31 (dB) | Back at 63 (dB) | Trim code | Rail before (V) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 27 | 144.7 | 88.8 | 4.0 | 19.9 | 136 | 9.56 | -31.654 | -0.332 | -0.015 | 8 | 0.950 | 1686 |
| slow | 3.0 | 1.08 | -45 | 152.1 | 99.1 | 7.9 | 24.1 | 116 | 10.21 | -32.088 | -0.341 | -0.014 | 11 | 0.951 | 1700 |
| fast | 3.6 | 1.32 | 85 | 127.5 | 77.3 | 4.8 | 12.7 | 158 | 8.23 | -30.661 | -0.299 | -0.012 | 5 | 0.953 | 1785 |

The switching time of a corner is the longest of its four steps, and the rail dip the largest of the four steps',
from the rail before the edge to its lowest point. A step column is the settled attenuation of the later state less
that of the earlier, and the back-at-63 column compares state 63 at the end of the first transient with state 63
before its first edge.

![Output level and RAIL after a state change, 6 bits](switching6.png)

## Run

Made by `python3 scripts/switching.py --bits 6` (`make switching BITS=6`) outside signoff, on commit 5d6646b. The
attenuator cells, the generator's npn13G2 array, input pair and mirror, and the replica come from their extraction
(`make extract`), and the rest of the generator and the inductors from their schematics, with the kit's corner
models and no mismatch.
