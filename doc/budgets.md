# Budgets as measured

Sizing moved several figures of the plan. Each revised figure below names the run that made it. All come from
the schematic; none from an extracted layout.

## Gate rail

The kit's sg13_lv_nmos needs far less temperature slope than the plan assumed. `make size` fits the gate drive
that holds Ron·W flat at its typical value, and finds a slope about five times below the plan's 1.7 to
2.0 mV/K (the fit and its residuals are in `doc/sizing.md`). The generator was fitted to +0.30 mV/K at the
nominal code. At the typical corner and 3.3 V the rail reads 0.932, 0.950 and 0.971 V at -45, 27 and 85 C
(`rail_settled_v` of the startup and idle benches in `signoff run signoff/verta.toml`).

The shallow slope leaves the 85 C rail near 0.97 V instead of the plan's 1.05 V, which is the main reason the
1.2 V ceiling holds with margin even for fast MOS with slow HBT, and no ceiling clamp was needed.

## Generator current

The DAC's mirror is built of one 3u/7.5u unit of 1.5 uA, 8.5 times the earlier code unit's current, because a
unit narrow enough to carry the old current at a sensible area no longer followed the core's current sources over
temperature. Its load was cut to 15.5 kohm to keep the same rail, so the generator draws 240 uA at the typical
corner, 3.3 V and 27 C (`signoff sim signoff/verta.toml idle --corner tt --samples 0`), against the plan's 200 uA
and a limit of 400 uA. The larger gate area on GP moved the op-amp's Miller zero resistor from 6 to 13 kohm.

| Trim | Value | Run |
|---|---|---|
| step | 19.1 mV a code | `signoff sim signoff/verta.toml rail --corner tt --at temp=27 --samples 0`, commit dea65de |
| codes chosen at the typical corner, with mismatch | 7 to 9 | `signoff sim signoff/verta.toml atten --corner tt --samples 10 -j 3`, commit f5ec4dc |
| codes chosen at the slow corner, with mismatch | 10 to 12 | the same at `--corner slow`, commit dea65de |
| codes chosen at the fast corner, with mismatch | 4 to 6 | the same at `--corner fast`, commit dea65de |
| codes chosen with slow MOS and fast passives, and with fast MOS and slow passives, 27 C, 3.3 V | 14 and 1 | `make compare`, commit 99aab7d |

The trim sets the replica's Ron over an rppd reference of the cells' own unit, so the slow and fast dies sit
closer to the middle of the span than under the earlier trim of absolute Ron, and the crossings of MOS against
passives set the span. A code moves the replica's Ron by about 4 %, which is most of the spread of the slow
corner's phase error over its mismatch samples.

## Simulation time

With the core, the generator's matched devices and the replica extracted, one attenuator run (trim search, the
carry to the point, 32 states and the unpowered state in its own run) takes 25 to 39 s of ngspice CPU, 32 s at the
mean, over 61 runs at 85 C and 28 to 49 s, 39 s at the mean, over 61 at -45 C (`signoff sim signoff/verta.toml
atten --samples 10 --at temp=85`, and the same at -45 C, commit 7329ffa). Before the trim search and the carry
were cut, the 56 runs of `--samples 2` took 39 to 81 s, 52 s at the mean, and at each of those points the new
code printed every figure the same. A fresh operating point from the trim's starting guesses takes about 126
Newton iterations, 1.2 s, so the successive approximation's four readings take 5 s against 20 s for all 16
codes. Each step of a temperature sweep costs about 1.1 s, most of it in the devices' temperature update, so
heating takes one step and cooling steps of 6 C, and a point at 27 C or at 3.3 V skips the sweep that it does
not need. Each `reset`, which the nodesets of the states need, costs about 3 s. The 32 states take about 0.4 s
each, 18 Newton iterations from the point's own solution and the .sp analysis. The extracted switches are
simulated finger by finger, and the powered deck uses KLU, which gives Sparse's figures to nine digits at about a
quarter less CPU.

The switching bench's transient, about 16000 time points at 28 ms each, took 460 s of CPU at tt in the CI run
of commit 7329ffa, and the bursts of carrier take three quarters of the points. The co-simulation drives its carrier only before LE and over the last
50 ns, since its rows read only the settled levels, and takes about 130 s against 300 s, with each step within
0.0003 dB of the earlier figure (`signoff sim signoff/verta.toml cosim --samples 0`).

`.ci/run` on a clean clone of commit cf06791 with an empty HOME took 1496 s on 8 cores, as it prints. The whole
circuit's configuration runs on all eight, its specification rows taking 1370 s and its three planted faults 68 s;
the 6-bit configuration, on two jobs beside it, takes 1376 s for its rows, and the drawn blocks' configurations,
one after another on two more, about 620 s of checks, the assembled cores' DRC and match among them. On commit
5fa492b the run took 1733 s, with 1579 s and 97 s for the whole circuit and 1598 s for the 6-bit rows. Between
the two the benches differ in the trim's start, which now puts the code units' drains at VDDA (doc/failures.md,
Benches) and cut the mean ngspice CPU of a 6-bit attenuator run from 48.8 to 43.9 s over 33 runs (`signoff sim
signoff/verta6.toml atten6 --samples 2` at tt, slow and fast), and in the linearity bench's settling threshold,
which the rows' steps do not reach. The clean clone of commit 1e82c2d, before the cells moved to the RF MIM and
the assembled cores were checked, took 1507 s, with 1482 s for the whole circuit's rows and faults. The RF MIMs,
six in the 5-bit core and ten in the 6-bit one, add five inner nodes and three inductors each; what they cost a
run was not timed apart. Before the cuts of that landing `.ci/run` took 2090 s on commit 2d9ce1f, and 1656 s on
commit 7329ffa and 1531 s on commit c627831 on the way.
The same run on commit 5f6793a took 3015 s on a host where ngspice runs took up to about twice their CPU, the
switching transients 860 to 875 s each (doc/failures.md, Benches); scripts/datasheet.py wrote the same datasheet
from it as from the run of cf06791.

## 16 dB bit

The 6-bit core takes its 16 dB bit from one Pi cell, att_pi16, placed after the 8 dB cell, so that the signal
order is 0.5, 4, 8, 16, 2 and 1 dB. The other choice was att_pi8 twice on one bit. At the fast corner att_pi8
falls about 0.3 dB short of its typical attenuation and leads it by about 3 deg. Two copies on one bit double
that, which no choice of series inductors takes back at the other corners as well, and the third series switch
adds 1.3 to 1.5 dB to the reference-state loss.

A single 16 dB Pi cell loses attenuation through its off series switch. att_pi16's series switch of 72 um has
about 24 fF of Coff with its wiring, which is 204 ohm at 32 GHz across a 103 ohm series arm. The MIMs across its
shunt arms (235 fF each) balance that leakage in amplitude and phase. The same cascade with those MIMs removed
gives 0.96 to 1.24 dB of RMS error and 21 deg of RMS phase error at every point.

Each figure below is the worst over -45, 27 and 85 C at its corner, without mismatch. For two 8 dB cells the
better of the two orders tried is given (0.5, 8, 4, 2, 8, 8 and 1 dB).

| 16 dB bit | Corner | RMS error (dB) | RMS phase (deg) | Return loss (dB) | Reference loss at 32 GHz (dB) |
|---|---|---|---|---|---|
| one Pi cell | tt | 0.379 | 1.41 | 14.24 | 8.11 |
| one Pi cell | slow | 0.460 | 2.65 | 13.54 | 8.33 |
| one Pi cell | fast | 0.553 | 2.98 | 14.25 | 7.96 |
| two 8 dB cells | tt | 0.639 | 1.50 | 10.96 | 9.50 |
| two 8 dB cells | slow | 0.530 | 4.47 | 10.96 | 9.59 |
| two 8 dB cells | fast | 0.842 | 4.85 | 10.82 | 9.48 |
| one Pi cell without its MIMs | tt | 1.189 | 21.73 | 13.81 | 8.51 |
| one Pi cell without its MIMs | slow | 1.239 | 21.88 | 13.63 | 8.78 |
| one Pi cell without its MIMs | fast | 1.163 | 21.77 | 13.48 | 8.29 |

The table comes from `python3 scripts/bit16.py` on commit a70f9ee, from the extracted cells. Each cell is
simulated in ngspice behind its driver, with its gates on the rail that the trim sets at that corner and
temperature, and the cells are cascaded in Python with the inductor model of `ind_q15`. The inductors of the
two-cell options are fitted by the same routine (`verta/cascade.py`) that fitted those of `verta_top6`
(`python3 scripts/bit16.py --tune`). On the whole circuit the chosen design agrees with the cascade within
0.005 dB and 0.01 deg (`signoff sim signoff/verta6.toml atten6 --corner tt --samples 0 --at temp=27` and the
same at the slow corner, -45 C, and the fast corner, 85 C, on commit a70f9ee).

att_pi16's four sizes (series switch, unit width, the switch across the halves and the MIM) were fitted by a
Nelder-Mead search over its extraction at five points (tt at 27 C, slow and fast at -45 and 85 C), with the
cell drawn and extracted at every step and the inductors refitted each time. That search is not kept as a
script.

## Op-amp offset

The op-amp's input pair is unequal by design, 24 fingers on INP against 20 on INN, so the loop settles with VB
about 9 mV above VA. This offset adds to ΔV_BE across R0, and it reaches RAIL multiplied by R_L/R0 (about 19)
times the DAC's share of the branch current (about a half), so about ten times. It grows with temperature
as ΔV_BE does, and it makes most of the line's slope. R1 and the DAC load were fitted with it in place, so it is
part of the line and no error term, and only its spread moves the rail off the fit. With tt, ss and ff models at
3.3 V and 27 C (passives at the matching corner) it stays within 9.17 to 9.29 mV, or about 1 mV of RAIL.

The table gives the offset and RAIL with a voltage source in series with INP that cancels it, at tt, 3.3 V and
code 8. Each figure comes from a 40 us transient of the generator, started by the 10 us supply ramp, with the
startup bench's load, on the schematic. RAIL with the offset in place is given above.

| Temperature (C) | Offset (mV) | RAIL, offset cancelled (V) | Offset's share of RAIL (mV) |
|---|---|---|---|
| -45 | 7.35 | 0.8588 | 73.0 |
| 27 | 9.22 | 0.8598 | 90.3 |
| 85 | 10.83 | 0.8662 | 104.7 |

The offset thus gives 0.24 mV/K of the line's slope, and without it the slope would be 0.06 mV/K at this code.
