# Design failures

Each failure met while designing, with its cause and its fix.

## Attenuator

**Textbook pad values left every bit 0.4 to 2 dB short.** A 10 ohm switch barely bypasses a 3 ohm bridge, so the
reference state kept much of the cell's loss. Each cell is now sized with the reference-state Ron included, from a
cascade of switch Y-parameters taken from ngspice, then tuned in ngspice.

**Phase error of 4 to 5 deg.** In the attenuation state the shunt arm loads the cell with the switch's junction
capacitance, so that state leads. An inductor in the shunt arm would need a port of the core for each cell, so a
MIM capacitor across each shunt resistor compensates instead.

**The phase compensation spread with process.** rppd and MIM move together, and a 10 % larger capacitor pushed
the slow corner at -45 C to 4 deg. The capacitors are centred so that the typical corner sits between slow and
fast.

**High sensitivity to wiring capacitance.** The first cell values went from 0.09 to 0.32 dB RMS error with 2 fF
more a node. The cells were re-optimised for robustness, and the series inductors in verta_top are the knob to
retune after extraction.

## Gate-rail generator

**RAIL peaked at 1.29 V during the supply ramp.** The 0.86 MHz loop lagged the ramp by about 35 mV, which the DAC
multiplied about ten times and the decoupling capacitor held. The crossover was raised to 2 to 5 MHz with a
shorter load, a weak-inversion input pair and a short, wide output device, and Cc was retuned.

**Phase margin of 47 deg.** The mirror pole of the long-channel load (L = 20 um) sat near 5 MHz. The load is now
W = 40 um, L = 5 um.

**A resting state at -45 C.** With both npn13G2 branches off, the two op-amp inputs sat at 0.571 V with the
start-up already released, and the sign of the offset decided the outcome. The input pair is now unequal
(24 fingers against 20), which gives a 9 mV offset that drives the core on, and R1 and the DAC load were refitted.

**The operating point did not converge when hot.** The npn13G2 self-heating nodes blocked gmin and source
stepping. Self-heating is off (selft = 0): at about 1 uW a unit it moves a junction by less than 0.01 K and RAIL
by about 0.1 mV.

**The loop bench's ac point landed at VDDA = 0.** When the dc solution fails, ngspice's transient fallback starts
each PWL source from its value at time 0. The ramps are made flat after the transient, and the figure fails when
RAIL at the ac point differs from the transient's by more than 10 mV.

**Mismatch moved the rail too far.** The kit draws an area error for every npn13G2 instance, and the op-amp
offset reaches RAIL about ten times larger. The HBT count and the input pair area were doubled, and Cc raised from
1.9 to 2.9 pF to keep the phase margin at the fast corner, -45 C.

## Benches

**An attenuator run took 47 to 198 s of CPU.** Every operating point of the whole top fell through Newton, gmin
and source stepping (a fold in the generator loop) to ngspice's transient fallback. Newton needs more than the
default 100 iterations here, so itl1 = 300, and the attenuator bench gives starting guesses for the generator
nodes at the point's temperature and supply. A run now takes 4 to 10 s.

**The trim failed with NaN at the slow corner.** An ideal 1 mA source into REP_F drove the replica drain far
above the rail while Newton started with the switch off. The force is now a 1 V source behind 1 kohm, a source
with compliance as on a tester, and its current is read.

**Newton failed after a temperature change inside the run.** After `option temp` moved the circuit back from the
27 C trim to the point's temperature, Newton missed at -45 C even from good guesses. The bench now uses `reset`
after the trim, which returns the circuit to the deck at the point's own temperature and supply (the mismatch draw
is kept), and re-applies the chosen code.

**wrdata output was unreadable at first.** Without `wr_vecnames` and `wr_singlescale` the columns had no names
and repeated the frequency, and the reduction refused them. Both are now set at the start of each run.

**make cosim failed in a clone whose path has capitals.** ngspice lowercases the deck, and with it the path of
the Icarus image in the d_cosim model, so the co-simulation stopped with "Unable to open input file" in a clone
under /work/recA, while CI's clone path has none. The model now names the image by its file name in the run's
folder, and tests/test_cosim.py runs the bench from a folder with capitals.

**Cooling to -45 C in one or a few steps fell back to gmin stepping.** To bring CI within its 30 minutes the carry
from the trim to the point's temperature was tried with larger steps than 5 C (the attenuator bench on the headers
and netlists of `signoff sim signoff/verta.toml atten --samples 2`). Heating from 27 to 85 C in one step converged
at every corner, split and sample, but cooling in one step of 72 C fell back at 15 of the 17 points at -45 C and in
two steps of 36 C at 15 of 21. On those 15, steps of 24 C fell back at every one and steps of 12 C at 7, while 8 C
held at every one. Heating now takes one step and cooling steps of 6 C, and every operating point of 61 runs at -45
C and 61 at 85 C (`--samples 10`) and of 17 runs of the 6-bit circuit at -45 C converged by Newton.

**Every trim operating point of some typical dies fell back to gmin stepping.** The mismatch samples of a
configuration are drawn in netlist order, so a change of the cells gives each sample number another die. With
the refitted 1 and 4 dB cells, sample 9 at tt needed gmin stepping at all five operating points of its trim
(op_fallbacks 5), and over seeds 1 to 30 at tt the trim fell back on 3 dies with those cells and on 4 with the
cells before them. Nodesets of the gmin solution on groups of nodes showed that the op-amp's tail node alone
decides it: at 1.303 V Newton converged, and from the other nodes alone it did not. The bench now starts that
node from a guess for each thick-oxide MOS corner (1.302, 1.345 and 1.260 V), and no trim of seeds 1 to 30 at
tt, slow or fast falls back. One die of the 400 of `make mismatch BITS=6` on commit 669ce0d still did
(tt_rbcs_cwcs, 27 C, sample 28, all five trim operating points). Its op-amp and core nodes lay within a few mV of
their guesses; the four code units' drains, unguessed, started at 0 V while the latch guesses hold every unit off,
so Newton had to move them by up to 3.3 V, took 56 to 154 iterations on the dies that converged and ended in NaN
on that one. The drains now start at VDDA, where an off unit's own channel holds them: that die needs no fallback
with its figures unchanged (0.548 dB, 3.765 deg, code 9, 39 s of CPU against 145 s), and samples 0 to 28 at
tt_rbcs_cwcs and 0 to 2 at tt, slow and fast at -45, 27 and 85 C give the same figures as before (`signoff sim
signoff/verta6.toml atten6`, extracted cells, the bench of commit 5d6646b with and without the change). The trim
search alone, run apart from the bench, falls back on none of 167 dies over seven corners, and `make mismatch
BITS=6` on commit 2722a15 gives op_fallbacks 0 on all 400 dies, with the same worst figures.
The unpowered state, which needed gmin stepping on one slow, 85 C die in the CI run of commit 9537b74, needed it
in none of the 173 attenuator runs of the CI run of commit 5fa492b; the cells' netlists changed, so the
samples are other dies, and its start is unchanged.

**The switching bench timed out in CI on a slower host.** `.ci/run` on a clean clone of commit e974bd6 ended
with switching_op_fallbacks unread: none of the three transients had finished when the bench's 15-minute limit
ran out. On that host an ngspice run took up to about twice its usual CPU, the co-simulation 257 to 279 s and
the first ten attenuator runs 38 to 72 s against about 130 s and 25 to 49 s in doc/budgets.md (Simulation
time), and the whole run 3355 s. The transient's length is set by its time points, not by the host, so the
limit guards only against a hang; it is now 30 minutes.

**`make mismatch BITS=6` failed in a fresh clone.** The target depended on the Python packages alone, and with no
drawn core the first `signoff sim` wrote no figures; earlier records ran it after a target that drew the core. It
now depends on `make extract`.

## After the first landing

**The generator started late when hot.** On the 10 us ramp RAIL entered its range at a VDDA of 2.62 to 2.66 V at 85
C at every CI corner, and at 2.86 V (3.0 V) and 2.88 V (3.6 V) with slow MOS and bcs passives, against about 1.7 V
at -45 C. On a 1 ms ramp at 85 C it came at 2.31 V (slow), 2.36 V (tt) and 2.59 V (slow MOS with bcs passives).
These figures are from the startup bench on the schematic with the previous start-up branch. The sense was not at
fault, since K stayed at 0 V and the injector stayed on. With both op-amp inputs near 0 V, the tail of the PMOS
input pair sits one weak-inversion V_SG above them, which is smallest when hot, and it stayed below the gate
voltage that the second stage needs to pull GP down. The injector, at W/L = 0.1, lifted VA through R1 only to about
0.1 V until VDDA passed 2.4 V. It is now W/L = 1, and the start comes below 1.8 V at every CI corner and crossing
(`make crossings`, and the row `startup_supply`). The loop now runs through the middle of the ramp, where its
tracking lag is largest, so the rail peak is about 8 mV higher (1.152 V against 1.144 V at fast MOS with slow HBT,
85 C, from `signoff sim signoff/verta.toml startup --samples 0`). The injector is off during the peak.

**The unpowered state diverged at one crossing.** At slow MOS with bcs passives, 3.6 V and 27 C, the atten bench
stepped VDDA from its powered value to 0 V and let Newton start from the powered solution. The sp analysis ended in
NaN with 'timestep too small' inside an npn13G2 of the Banba core, and the bench exited 1. Resetting the circuit
with every starting guess at 0 V before setting VDDA to 0 mended that point, but the same NaN came back in the
second mismatch sample at the slow corner, 27 C, with the drawn core extracted (`make mismatch SAMPLES=2`). There
the nodeset itself was at fault, since the same deck with no nodeset converged by plain Newton in about 2 s. The
unpowered state now runs in an ngspice process of its own, from a deck with VDDA at 0 V and no nodeset, after the
powered run has ended. The powered figures are unchanged, and at tt, 27 C the unpowered figure is the same as
before to five digits (atten bench through `signoff sim`, schematic). That run still failed at the slow corner,
-45 C, where the generator's inner nodes have no dc path without VDDA, so it now also sets ngspice's rshunt to
10 Gohm from every node to ground. At slow, 27 C, sample 2 the unpowered figure moved by less than 0.002 dB
against the same run without the shunt.

**Operating points fell back to gmin stepping at slow, 85 C.** A clean-clone CI run ended SIGNOFF FAIL when three
of the 90 mismatch runs at slow, 3.0 V, 85 C passed the bench's own 9 minute limit; there 7 of 10 samples needed
dynamic gmin stepping in all 32 states and took 290 to 514 s of ngspice CPU. Newton started from guesses for eight
nodes of the generator loop, with slopes fitted at tt. The generator alone converged from those guesses, the
extracted core alone converged, and the two together did not, even with the eight guesses set to the exact
solution or with RAIL held by a source, so the unset nodes of the op-amp bias, the DAC and the start-up branch,
started from ngspice's junction guess, steered Newton away. Every node of the generator and the replica started
within 2 % of its solution converged directly. The bench now carries the trim's solution to the point by a dc
sweep of VDDA at 27 C and then one of the temperature, each step from the last, and starts every later operating
point from the point's own solution at every node of the generator (`.nodeset` under an `.if` that `reset`
evaluates again). The replica's nodes were first among them, but once the replica carried its rppd reference,
KLU in the switching and co-simulation transients found no matrix element for a nodeset on the reference's
inner nodes and aborted, so the replica is left to Newton. With the retuned end cells the unpowered state still needs gmin
stepping in 2 of the 10 slow, 85 C samples, with rshunt and node damping; VDDA at 0 V lies outside the operating
range, so that state's count is printed apart as `unpowered_fallbacks` and the miss is listed in
signoff/pending. In the CI run of commit 50f50d0 (`.ci/run` on a clean clone, empty HOME, 8 cores) every
powered operating point of the 106 attenuator runs converged directly, the worst run took 42.6 s of ngspice
CPU, and the whole CI took 1346 s with `make compare` on two workers running beside it. The
unpowered state cycled for the same reason in a circuit with almost no conductance; ngspice's node damping, off
by default, bounds each Newton step there. The bench counts every fallback as `op_fallbacks`, held at 0 by
project rows, and the time-outs in seconds are gone from the benches. At slow, 85 C the three first samples now
take 30 to 32 s of CPU (`signoff sim signoff/verta.toml atten --corner slow --at temp=85 --samples 3`), with
their figures unchanged to 0.0001 dB.

**The trim search still falls back at some codes of a few dies.** The 100-sample record on the final circuits
(`make mismatch` on commit 1170122) found gmin stepping at the odd codes of the trim search, at 27 C and 3.3 V, in
one slow die (sample 39) and in four fast dies (samples 17, 36, 42 and 49); each operating point there starts from
the eight fixed guesses. Two attempts made it worse and were dropped. Starting each code from the whole solution
of the code before it, through `reset`, gave 1 and 2 fallbacks on slow samples 38 and 39, because the level
shifters' latch nodes of the bits that flip were held in their old state, and it doubled the search's time. Reaching
each code by a dc sweep of its lowest set bit from the code below it gave 0 on those two slow dies but 1 to 16 on
the four fast ones, since the sweep passes each latch through its threshold. The ten samples that the signoff rows
run have none, and the miss stays listed in signoff/pending. That record's op_fallbacks row at fast, 85 C is not to be
read for samples 84 to 100: the bench file was edited while those runs started. Its other rows and its trim
table come from the same circuits as the final commit; no die trimmed at code 0 or 15.

## Core layout

**The first drawn core gave 1.02 dB RMS error and 10.5 deg RMS phase error at tt.** The switches' source and
drain buses ran over the fingers on Metal2 and every finger strap was widened, which put 0.2 fF per um of width
between source and drain, and the extracted node capacitance left the reference state 1.5 dB lossier and the
8 dB bit 0.77 dB short (`signoff sim signoff/verta.toml atten --corner tt`). The buses now sit beyond the gate
ends and the gate bar is contacted at one end, which halves that coupling, and the cells and series inductors
were retuned on the extracted core (`doc/layout.md`).

**Every operating point of the extracted core fell back to a transient.** The shorted dummy at each end of a
resistor row was left floating, so its node had no dc path and ngspice reported a singular matrix. One
attenuator run took 65 to 118 s of CPU, and one at the slow corner, 85 C, passed its 9 minute limit. Each dummy
is now tied to the RF net whose strap runs over it, and a run at tt takes about 30 s.

**The assembled cores failed their match and the kit's DRC, and nothing checked them.** signoff/atten_core.toml
listed the leaf cells alone, so atten_core and atten_core6, drawn for the floorplan and the picture, were never
matched. Matched with the project's schematics, each shorted the GSH net of its Pi cells to their shunt nodes,
because the core ran GSH on Metal1 along the centre line from the Pi cell's first switch across the halves past
its second, and each driver's Metal2 run to GSER came 0.13 um from its ATT column, under the 0.21 um of M2.b.
A cell's GSH pin is now its last shunt gate resistor, nearest the driver, the GSER run stops short of the ATT
column, and both cores are cells of signoff/atten_core.toml, which matches them and runs the DRC deck on them.

## Model

**The first model missed the transistors by 0.071 dB of RMS error at tt, with 6 to 8 deg of phase lag in every
state.** Its switch was a two-terminal Ron and Coff taken from a slice of ten fingers written without the
extracted fingers' `pre_layout=0`, so the slice carried the kit's longer overlap (0.27 fF/um of Coff against
0.216 fF/um). A three-terminal switch with the netlist's gate node did worse (0.13 dB) for the same reason. The
block run now copies every option of the extracted finger, and the model is within 0.013 dB at every corner
(`signoff sim signoff/verta.toml model` at each corner). `make size` still measures schematic switches with the
kit's default `pre_layout=1`, so `doc/sizing.md` gives the schematic's Coff, not the drawn one's.

## Rail and trim

**The trim bought nothing over a fixed 0.95 V gate supply at the slow and fast corners.** `make compare` on
commit 8fb9ece gave 0.402 dB worst over its nine points on the fixed supply against 0.459 dB on the trimmed rail.
The trim set the replica's absolute Ron, while the attenuating resistors move with their own corner, so a die
whose transistors and resistors were both slow was pulled back to the typical Ron and its ratios drifted. The
replica now carries a 40 ohm reference of the cells' own rppd unit (w=5u l=0.5u, 4 in series by 4 in parallel)
between REP_F and the switch drain, and REP_S reads the drain. The trim chooses the code that brings
V(REP_S) / (V(REP_F) - V(REP_S)), the replica's Ron over the reference, nearest the typical die's ratio of
1.355, so the production step is still one forced current and one code. rppd is the material that the errors
follow most among the resistors (`doc/reference.md`). On commit 99aab7d the trimmed rail has the lower worst
point of the nine (`doc/compare.md`).

**The ratio trim ran off the ends of the DAC span at the crossings of MOS against passives.** With the 15 mV step,
slow MOS with fast passives chose code 15 and still left the ratio 4.9 % above its target, and fast MOS with slow
passives chose code 0, at 27 C and 3.3 V. The reference moves against the transistors there, so these dies ask
for the widest span. Each code unit of the DAC is now shorter (L = 14 um against 18 um) and the fixed part
smaller, which gives 19 mV a code with code 8 still at 0.95 V. These crossings now choose codes 14 and 1. Code 15
rises to 1.186 V at fast MOS with slow HBT, 85 C, 3 sigma (rail_max_hbt_crossing, from 1.157 V), which bounds
the step. Ten mismatch samples at 27 C chose codes 10 to 12 at the slow corner and 4 to 6 at the fast corner
(`signoff sim signoff/verta.toml atten --corner slow --at temp=27 --samples 10 -j 3`, and the same at fast, on
commit dea65de).

**The trimmed rail still loses to the fixed supply at three of the nine points.** At the slow corner at -45 and
27 C and the fast corner at 27 C the fixed supply gives the lower RMS error. The errors there follow mostly the
MIM capacitance of the phase-compensation capacitors, which the slow and fast corners move together with the
transistors, and a dc trim cannot read a capacitor. At the crossings of MOS against passives the fixed supply
gives more than twice the trimmed rail's error. The misses are open and listed in `doc/compare.md`. Their
remedy lies in the cells' phase compensation, not in the trim.

## Stretch rows

Each attempt on rms_atten_error_stretch (0.5 dB) and rms_phase_error_stretch (3 deg), extracted core with ten
mismatch samples. Before these, the worst figures were 0.529 dB at the slow corner, 27 C, sample 2, trimmed at
code 15, and 3.99 deg at the slow corner, -45 C.

**Ratio trim with the rppd reference and the 19 mV step (commits d0a1996 and dea65de, kept).** The slow die now
gets a higher Ron, which lowers both its errors. Over the nine points of corner and temperature the worst RMS error
is 0.380 dB (fast, 85 C, sample 2), so rms_atten_error_stretch is met. rms_phase_error_stretch is still missed, at
3.23 deg (slow, 27 C, sample 2) and 3.15 deg (slow, -45 C, sample 2), and met at every other point, with 2.90 deg
at the slow corner, 85 C. The typical corner's worst RMS error rose from 0.328 to 0.347 dB at -45 C with the wider
step. The phase errors left above 3 deg are those of slow dies whose chosen code leaves the ratio 1.3 to 2.5 %
below its target (sample 2 at 1.321), since a code moves Ron by about 4 %. Runs: `signoff sim signoff/verta.toml
atten --corner slow --at temp=27 --samples 10 -j 3`, and the same at the other points (`--corner tt`, and `--at
temp=-45` and `--at temp=85` at slow and fast), on commits dea65de and f5ec4dc, which hold the same circuits.

**Target ratio raised to 1.40 (rejected).** A higher Ron everywhere would lower the slow corner's phase error. The
slow die kept its code 11, while the typical and fast dies moved down one code, and at 27 C the typical die's RMS
error rose from 0.200 to 0.291 dB and the fast die's at 85 C from 0.329 to 0.403 dB, with the slow die's phase
error unchanged. Run: the attenuator bench at the nine points of `make compare` without mismatch, with
TARGET_RATIO set to 1.40.

**Reference of long rsil units (rejected).** Sixteen rsil units of w=1.5u l=10u, 4 by 4, give 52 ohm that is
mostly sheet, so the reference moves by about 12 % over the resistor corners against 6.5 % for the rppd unit,
with a target ratio of 1.038. At the slow corner, 27 C, the ten samples gave 0.271 dB and 2.77 deg, which meets
both stretch rows there. Over the nine points of `make compare` without mismatch it still missed the fixed
supply at the slow corner at -45 C and the fast corner at -45 and 27 C, with 0.329 dB at worst. Slow MOS with
fast passives then needs a code beyond 15 (code 15 leaves the ratio 3.5 % above its target), and a wider span
would take code 15 past 1.2 V at fast MOS with slow HBT. The reference would also follow the MIM capacitance only
through the way the corners are bundled, and rsil moves by 0.31 % a kelvin at the tester. Run: `signoff sim
signoff/verta.toml atten --corner slow --at temp=27 --samples 10 -j 3` with the reference and target changed,
and the nine points without mismatch.

**Return-loss retune (commit e7b0d6e, kept).** The end cells and inductors were refitted for return loss,
and in the CI run of commit 50f50d0 the worst RMS error is 0.4025 dB (fast, 85 C, sample 9) and the worst RMS
phase error 2.60 deg (slow, 27 C, sample 6), so both stretch rows are met, with return loss at least 13.27 dB.

## 6-bit core

**Two 8 dB cells on the 16 dB bit missed the fast corner.** Three att_pi8 cells in the cascade, two on ATT5 and
one on ATT4, gave at best 0.84 dB of RMS error and 4.85 deg of RMS phase error at the fast corner, 85 C, over two
orders with their inductors fitted for each, and 9.6 dB of reference-state loss at the slow corner, 85 C. att_pi8
is about 0.3 dB short and 3 deg ahead at the fast corner, and two copies on one bit double that. The 16 dB bit is
now one Pi cell, att_pi16, sized for the 6-bit cascade (`doc/budgets.md`, 16 dB bit).

**The first inductor fits left the reference state near 10 dB.** Fitting the six or seven series inductors for the
errors and return loss alone put the reference-state loss at 32 GHz at 10.0 to 11.2 dB at the slow corner, 85 C,
with either form of the 16 dB bit, because the fit lengthened the line wherever that bought accuracy. The fit now
charges the loss above 9 dB at that point, and att_pi16's series switch was widened from 36 to 72 um, which took
about 0.9 dB off the cell's own loss.

**att_pi16 sized on its schematic lost its accuracy when drawn.** The schematic fit (a 77 um series switch,
7.0 um units, a 51 um switch across the halves and 9.7 um MIMs) gave at worst 0.44 dB, 2.7 deg and 14.3 dB of
return loss over five points of the cascade. Drawn and extracted, it gave 0.69 dB, 4.8 deg and 9.3 dB, with the
inductors refitted, since the extraction adds about 25 and 34 fF at the ports and 8 fF across the series switch.
The cell was fitted again with its layout drawn and extracted at every step.

**The first drawn att_pi16 shorted GSH to GSER and to VSS.** Its row holds four series units and one shunt unit a
side, so the gate resistor of the first switch across the halves ran into the second switch, and the second
switch's gate resistor crossed the GSER spine at the cell's edge (`signoff extract signoff/atten_core.toml
att_pi16`). A short row now spreads its unit pitch, and the halves reach past the last gate resistor
(`doc/layout.md`).

**The 6-bit stretch rows are missed at the fast corner, 85 C.** In the cascade of the extracted cells that
`scripts/bit16.py` builds, with each point's trimmed rail and no mismatch, the 6-bit core gives 0.559 dB and
2.99 deg there and at most 0.452 dB and 2.63 deg at the other eight points. Every cell falls short of its
typical attenuation there (each alone between 50 ohm ports, against the typical corner at 27 C), att_pi16 by
about 0.5 dB and att_pi8 by about 0.3 dB, and a higher rail there takes most of it back. Three attempts, each in
that cascade, with the cells' networks simulated again at the changed rail and the series inductors of
atten_core6 unless said:

1. The trim target one code lower, the rail 19 mV higher at every point (rejected). The fast corner, 85 C, gives
   0.444 dB and 2.66 deg, but the slow corner, 27 C, rises to 0.694 dB and 3.51 deg.
2. The rail 19 mV higher at 85 C alone, as a curvature term would first give (rejected). The fast corner, 85 C,
   gives 0.444 dB and 2.66 deg, and the slow corner, 85 C, rises from 0.318 to 0.510 dB. With 19 mV at the fast
   corner, 85 C, alone every point meets both rows (at most 0.452 dB and 2.66 deg), so the remedy is a rail that
   rises at fast MOS and high temperature only.
3. The series inductors refitted against the worst point, the fit's soft maximum raised from order 8 to 32
   (rejected). The fast corner, 85 C, gives 0.505 dB and 2.99 deg, with the slow corner, 27 C, at 0.493 dB, and
   the least return loss falls from 13.54 to 12.51 dB; the three figures sit at their aims together.

The rows stay listed in signoff/pending with their best figures from CI.

## Generator layout

**Magic's netlist of the npn array turned self-heating back on.** Magic writes each unit as `npn13g2 nx=1`, so the
kit's default `selft=1` returned with its thermal node in every unit. The attenuator run at the fast corner, 85 C,
then fell back to gmin stepping at every operating point and ran past its limit, and the start-up transient at
85 C stalled. `make layout` now writes the project's netlist of the array, Magic's own with `selft=0` added to
every unit as the schematic has it, and both configurations name it under `extracted`, so signoff matches it
against the schematic before any bench runs it.

**Dummy npn13G2 with every terminal on VSS stopped Newton.** With the ring of 52 dummies shorted to VSS, the
attenuator run at 27 and 85 C gave 20 fallbacks even with self-heating off. The dummies are now diode-connected on
their own net, DUM, fed 3.8 uA by a PMOS from GP.

**The drawn generator's mismatch sent Newton away at 7 of the 90 mismatch runs.** The first CI run with all three
cells drawn (commit b986667) failed op_fallbacks: fast samples 1 and 2 needed gmin stepping at every trim code at
all three temperatures, and slow sample 3 at 85 C in every state. The op-amp's mirror nodes X1 and X2 sit one
thick-oxide NMOS gate voltage above VSS, 0.624 V at the fast corner against the typical guess of 0.664 V, and
the fast dies' draws took them 4 mV further; with X1 and X2 set to their solution the rest of the typical guesses
converged. Each MOS corner now has its own guess for the two nodes. DUM had been left out of the nodesets that
start each state, since from its own solution Newton missed at the fast corner, 85 C; left free, it missed at
slow sample 3. A scan of DUM's start around its solution showed every start at least 30 mV above it converging
at both, and every start at or below it failing at the fast corner: the diodes' current then falls
monotonically to the solution. DUM now starts 0.1 V above its own solution. The trim, the carry to the point and
the reference and end states then converged directly in all 108 attenuator runs of that CI (90 of the 5-bit
circuit and 18 of the 6-bit), each run again from its folder's header and netlist. With the bank on VSS again
every one of five runs tried fell back at every code; a 100 kohm resistor across the bank, or four times its feed
current, still failed at slow sample 3.

**Narrow mirror units flattened the rail's slope.** Units of 0.6u/14u and 1u/22u, at the old W/L, stopped
following the core's 10u/5u current sources over temperature, and with 1u/22u the rail's slope fell from +0.28 to
-0.03 mV/K at code 8. The unit is now 3u/7.5u at 8.5 times the current, with the DAC load cut to 15.5 kohm, and
the fixed part stays 66 units; 2u/5u units had followed too but gave 2.38 % mirror error at 3 sigma against the
row's 2 %.

**The mirror's gate area cost phase margin.** The larger gate load on GP took the op-amp loop to 47 deg at the fast
corner, -45 C. The Miller zero resistor went from 6 to 13 kohm, and the worst corner is now 58.8 deg at fast MOS
with slow HBT, -45 C (`signoff sim signoff/verta.toml loop`). A 1.5 times stronger output stage instead broke the
loop bench's operating point.

**Slips while drawing.** The first npn array left its top row of dummies unconnected, the pair had a Metal1 notch
at its well tap, and a mirror row carrying five tracks shorted D3 to VDDA. The row pitch now follows the track
count, and each was found by `signoff extract` on the cell.

**The drawn generator more than doubled the CPU of its transient benches.** With the three cells extracted the
generator has 3492 circuit equations against 1882, and the rail bench at tt, 85 C took 47.9 s of CPU against
18.2 s, four fifths of it in device evaluation (ngspice's `rusage`), over 7957 time points in 65 us, because the
10 ns print step also capped the solver's step. The generator decks now cap the step at 100 ns: the rail bench
takes 19.1 s with every figure the same to 0.1 mV, and the start-up bench 6.4 s against 44.4 s with its peak
within 0.05 mV and its start within 0.4 mV (ngspice on the decks that `signoff sim` wrote, one after another).
A trim search as one dc sweep of the code, tried for the attenuator bench, took 0.63 s a code against 0.55 s for an
operating point from the starting guesses, and was dropped.

**The trim fell back at half its codes on one fast die.** In the 6-bit 100-sample record (commit 1fd066b) fast
die 20 needed gmin stepping at the eight codes with TRIM1 low, and its trim search took 115 s. Each code's
operating point starts from the junctions' initial values, and the level shifters' latch outputs, which had no
starting guess, began at 0 V, where Newton on that die's bit-1 latch did not find its state. Both outputs of every
latch now start at VDDA, from where the pull-down that the trim pin turns on settles the latch: die 20 converges at
all sixteen codes by Newton in 7.6 s, and so does every code of all 200 dies of that record, and of the five dies
that had fallen back in the 5-bit record of commit 1170122, drawn again from their seeds (the trim search of
benches/atten.py alone on the present circuits, from each die's header).

## Split corners

The errors at the corners where the resistors and the MIM move apart (the split corners of signoff/verta.toml)
follow the MIM capacitance of the cells' phase compensation, which the trim cannot read at dc. Before any change
(commit fe1fb8f, `signoff sim signoff/verta.toml atten` and `signoff sim signoff/verta6.toml atten6`, no mismatch) the
worst split gives 0.550 dB and 2.67 deg (fast_rbcs_cwcs, 27 C) for 5 bits and 0.790 dB and 4.44 deg for 6 bits. With that
capacitance held at its typical value at every corner (an ideal capacitor in place of each MIM in the extracted
cells) the worst split is 0.346 dB and 1.27 deg, so an element that does not follow the MIM corner would meet the
aim. Each attempt below replaced the MIMs in the extracted cells' netlists by kit devices and ran the attenuator
bench, trimmed, at 27 C without mismatch.

**Off nmos, gate and body at VSS.** The kit's model gives an off sg13_lv_nmos of 20 um almost no capacitance
from drain to source (under 0.002 fF), and 13 fF from the drain to ground. Only its drawn finger metal would
couple the two ends, so it cannot stand for a MIM of 7 to 120 fF.

**Off nmos with its gate on 10 kohm, as a series switch.** It follows the series switches' Coff over the MOS
corner (0.18 fF a um, -3.2 % at slow and +3.8 % at fast), but brings 0.29 fF a um from each end to ground. The
4 and 8 dB cells' 114 to 119 fF would take about 650 um a capacitor and about 190 fF to ground. In the 0.5, 1 and 2
dB cells alone, where it fits, the ideal capacitor bounds the gain: 0.476 dB and 2.47 deg at tt_rbcs_cwcs, 0.521
dB at fast_rbcs_cwcs, since the 4 and 8 dB cells carry most of the MIM's effect (0.332 and 0.376 dB with those two
alone ideal).

**MOS gate capacitor behind a MIM four times larger, gate biased from GSH through 10 kohm.** The gate capacitance
(12.4 fF/um² at 0.95 V) follows the switches' Coff over the MOS corner (-3.8 % and +4.0 %), and the series MIM
leaves a quarter of its own corner. The channel's depletion capacitance and the source and drain junctions load
the RF nodes: the reference state loses 2.2 dB more at 32 GHz and tt gives 1.12 dB and 6.70 deg (0.79 dB with the
8 dB cell alone changed). Held on in both states from an ideal 0.95 V it still gives 0.587 dB and 4.66 deg at tt.
Biased from the midpoint of GSER and GSH, the 20 kohm a node load RAIL beyond its generator (trim at code 15, 7.2 dB).

**Tried and not kept: the MIMs 4 % below their typical optimum, and a reference of sixteen rsil units.** The MIM's
high corner costs more than its low one, so the 5-bit cells' MIMs were made 4 % smaller, and an rsil reference,
which moves 3.9 % at the resistor corners against the rppd one's 6.5 %, brought the trim nearer the +3.5 % that
both sheets together ask (commit 9b2ee70, same runs, no mismatch). Every 5-bit split then met 0.5 dB and 3 deg, at
worst 0.414 dB (tt_rbcs_cwcs) and 2.43 deg (tt_rwcs_cbcs), but the specification's corners, which bundle the
resistors with the MIM, lost what the rppd reference's over-correction had cancelled: fast, 85 C went from 0.358
to 0.456 dB and from 2.28 to 2.92 deg (0.444 dB and 2.88 deg with two mismatch samples, against the 3 deg stretch
row that CI meets today), and the 6-bit core at fast, 85 C from 0.555 dB with mismatch to 0.738 dB and 3.80 deg
without it, near its 0.8 dB row. The change moved the error from the splits to rows that are met, so the cells
and the rppd reference stay as they were, and the split stretch rows stay open.

## RF MIM

The kit's RF MIM (cap_rfcmim) adds the plate, feed and skin inductance, a series resistance and a substrate network
to the capacitor, so that a large plate acts several per cent larger at 32 GHz than cap_cmim says. Every figure
below comes from verta/cascade.py on the extracted cells, each cell's Sdd simulated in both states at the rail
that the trim sets at each point, without mismatch, over the 27 points of the three corners and six splits at -45,
27 and 85 C; the cascade gives the cells of commit eb67e38 0.552 dB at 5 bits and 0.872 dB at 6 bits at their worst
point, within 0.003 dB of the attenuator bench. Each route was weighed this way before it was drawn.

| Route | 5-bit worst RMS error (dB) | 6-bit worst RMS error (dB) | 6-bit worst RMS phase (deg) |
|---|---|---|---|
| the MIMs of att_bt4, att_pi8 and att_pi16 as cap_rfcmim, feed 2 um | 0.693 | 1.436 | 5.66 |
| the same, feed as wide as the plate takes (w - 1.2 um) | 0.601 | 1.116 | 4.85 |
| the six cells' MIMs refitted, series inductors as they were | 0.539 | 0.886 | 4.82 |
| the MIMs and both cores' series inductors fitted together, before drawing | 0.474 | 0.714 | 3.97 |
| the same on the drawn cells, whose guard rings move the wiring, refitted | 0.436 | 0.715 | 4.12 |
| the 1 and 4 dB cells' shunt arms refitted (Linearity), all MIMs and inductors refitted on the drawn cells (kept) | 0.435 | 0.716 | 4.04 |

A wider feed lowers the feed's inductance and resistance, which add to the plate's, so every RF MIM takes the
widest feed its plate allows. The fit minimises a soft maximum of the RMS errors against 0.5 dB and 3 deg, the
return loss against 12 dB and the 6-bit reference loss at slow, 85 C beyond 9 dB, over both widths at once,
because the cells are shared; the MIM sides of the grid it interpolates were simulated on each cell, then the
chosen sides drawn, extracted and simulated again. The kept design's worst points are fast, 85 C (MIM low, 0.716 dB
at 6 bits) and fast_rbcs_cwcs, -45 C (MIM high, 0.702 dB), so the MIM's plus and minus 10 % now set the floor from
both sides. With each cell's MIM held at its typical value in turn at fast_rbcs_cwcs, -45 C, on the RF MIM before
the refit, the 6-bit error goes from 1.115 dB to 0.876 dB for att_pi16, 1.030 for att_pi8, 1.057 for att_bt4 and
no more than 0.02 dB for each of the others: the 16 dB cell carries most of what is left. Not built: a 16 dB
cell with a narrower series switch and so smaller MIMs, which costs reference loss (9.17 dB of the 10 dB at slow,
85 C today), and a second trim that reads a MIM time constant at 27 C. What the kept design gives up: the 6-bit
core's error at fast, 85 C rose from 0.558 to 0.716 dB without mismatch, and its co-simulated step from state 63 to
42 there from +0.340 to +0.467 dB against ±0.3 dB (`make cosim BITS=6`, commit 5fa492b), a row that CI runs at tt
alone (+0.164 dB) and that was already missed at fast.

## Linearity

**State 31 loses more than 0.1 dB of attenuation at +5 dBm (linearity_end_state_stretch, pending).** The linearity
bench gives 0.138 dB at tt, 0.203 dB at slow and 0.111 dB at fast, and the 6-bit circuit's state 63 0.202 dB at tt,
against 0.1 dB; at 0 dBm the row is met (at most 0.074 dB). Set one at a time at tt, the 1 dB cell changes by
0.124 dB at +5 dBm and the 4 dB cell by 0.110 dB, against 0.03 dB or less for each of the others. Both are
bridged-T cells whose shunt arm is mostly switch (350 of 418 ohm in the 1 dB cell), and a switch whose gate floats
behind 10 kohm loses overdrive on each half cycle as the carrier swings across it, so its resistance rises with
drive and the cell attenuates less. Attempts, each with the bench at tt unless said:

1. The solver and the steps (rejected as a cause). At reltol 1e-4 in place of 3e-4 the figure moved from 0.138 to
   0.137 dB, and with waits of 0.3 to 1.2 ns in place of 0.1 to 0.3 ns to 0.137 dB.
2. The gates on a fixed 1.05 V supply in place of the trimmed 0.950 V rail (rejected). 0.099 dB at +5 dBm, but
   state 31 reads 16.47 dB against 15.59 dB, far outside what the trim holds.
3. The 1 dB cell's shunt switch twice as wide (5.8 um) and its two arm resistors raised from 34 to about 121 ohm,
   so that the arm keeps its small-signal resistance with the switch's share halved (rejected), on that cell's
   schematic beside the other cells' extraction. The 1 dB cell alone now changes by 0.031 dB at +5 dBm, with its
   step at 1.176 dB against 1.168 dB, but state 31 still gives 0.132 dB: the 4 dB cell, second in the line, sees
   the larger carrier and keeps its 0.110 dB. Meeting the row needs the same change in the 4 dB cell and both
   cells refitted, drawn and extracted again, which touches every accuracy row.

**State 63 loses 0.102 dB of attenuation at 0 dBm at the slow corner (linearity_end_state of the 6-bit circuit,
pending).** Met at tt (0.073 dB) and fast (0.056 dB). Set one at a time at slow, -45 C, the cells change by 0.006
(0.5 dB), 0.045 (1 dB), 0.013 (2 dB), 0.066 (4 dB), 0.029 (8 dB) and 0.072 dB (16 dB) at 0 dBm. In the order 0.5,
4, 8, 16, 2 and 1 dB the 4 dB cell sees the carrier only 0.5 dB below the input and the 16 dB cell 12.5 dB below
it, so the 4 dB cell carries most of the change, for the cause given above. Attempts, each with the linearity
bench's simulate() at slow, -45 C, and the accuracy from verta/cascade.py on the extracted cells at the trimmed
rail of each point, without mismatch, all on the circuits of commit 3e1e4ac:

1. The 4 dB cell moved back, for the order 0.5, 2, 8, 16, 4 and 1 dB, with the series inductors refitted by
   cascade.tune (179, 268, 179, 147, 157, 250 and 20 pH) (rejected). The row is met, 0.085 dB at slow, 0.065 dB at
   tt and 0.058 dB at fast, and the step from state 63 to 42 comes 0.13 dB nearer its nominal at tt. But at the
   split fast_rbcs_cwcs the RMS error goes from 0.793 to 0.834 dB against the 0.8 dB of split_atten_error, the RMS
   phase error at fast, 85 C from 2.99 to 3.26 deg, and the return loss at slow, 85 C from 13.54 to 12.37 dB.
2. Seven other orders with the 4 dB cell after the 8 dB cell, each with its inductors refitted (rejected). Only 0.5,
   2, 16, 8, 4 and 1 dB keeps the accuracy of the present order (0.558 dB and 3.08 deg at their worst, 12.85 dB of
   return loss), and it gives 0.124 dB at slow, as the 16 dB cell then sees the carrier 2.5 dB below the input.
   The other six reach 3.22 to 4.37 deg at their worst corner, or return loss as low as 7.6 dB.
3. The 4 dB cell with half its shunt switch's share: the switch twice as wide (34.8 um, 29 ohm) and each shunt
   resistor 2.5 units (71.5 ohm) in place of 2, the MIMs scaled to keep their time constant (94 fF), on the cell's
   schematic beside the other cells' extraction (rejected as it stands). Against the same cell's schematic as it
   is, state 63 goes from 0.115 to 0.075 dB and the 4 dB cell alone from 0.065 to 0.027 dB, but the cell loses
   0.07 dB of its step and the RMS phase error at slow, 27 C rises from 4.13 to 5.52 deg. The MIMs and arms need
   refitting on the drawn cell; layout/draw.py chains a shunt arm's units in series only, so the half unit needs a
   unit of its own; and the 4 dB cell is in the drawn 5-bit core, so the refit reaches every locked row.

The fix left is the third attempt carried through: the 4 dB cell, and for the stretch rows the 1 dB cell, refitted
with less of the shunt arm in the switch, drawn and extracted, with the series inductors of both cores refitted.

**Carried through (kept).** The 1 dB cell's shunt arm is now two rppd units of w=3.75u l=0.5u a side (106 ohm) with
a 5.8 um switch (175 ohm, 45 % of the arm against 84 %), and the 4 dB cell's two units of w=6.73u l=0.5u a side
(59 ohm) with a 34.8 um switch (29 ohm, 20 % against 34 %). Whole l=0.5u units keep the end resistance's share of
the replica's reference. The arms were not held at their old resistance: the wider switches' junctions cost the
4 dB cell 0.07 to 0.09 dB of step, so each unit's width and MIM were fitted together on the extracted cell to its
old step and phase (within 0.006 dB; the 4 dB cell's phase now tilts by 0.65 deg across the band, which one MIM
cannot take out), and all MIMs and inductors were refitted after (RF MIM). Each cell alone loses 0.03 dB (1 dB)
and 0.30 dB (4 dB) more in its reference state at 32 GHz. `signoff sim signoff/verta6.toml linearity6 --corner
slow` gives state 63 0.042 dB at 0 dBm, against 0.1019 dB before; the +5 dBm and +15 dBm stretch rows stay open
(0.142 and 1.314 dB there).

**The 6-bit linearity bench stopped at tt and fast after the refit.** In the CI run of commit 53294d9 the
reference state moved by 0.0069 dB (tt) and 0.0083 dB (fast) between the two windows of its +15 dBm step,
against 0.005 dB, so the bench gave no value. The fundamental there falls steadily by about 0.0065 dB every three
periods from 0.1 to 0.8 ns after the ramp, and a wait of 0.6 ns in place of 0.3 ns moved the figure only to
0.0067 dB: the off shunt gates, behind 10 kohm, charge over some 10 ns, more so with the 4 dB cell's wider shunt
switch. That step serves only the stretch row, 0.5 to 0.7 dB past its limit, so the bench holds it to the 0.02 dB
that the sweep allows beyond the 1 dB point, and `signoff sim signoff/verta6.toml linearity6` then runs at tt and
fast (1.489 and 1.722 dB at +15 dBm).
The sweeps of `make linearity` and `make linearity BITS=6` on commit 5fa492b stopped the same way at their top
steps, at 1 of 11 corners (20 dBm) and 7 of 9 (18 dBm), by 0.0203 to 0.0228 dB against 0.02 dB. Waiting longer
there would not serve, as the gates charge over some 10 ns, so the sweeps now end one or two steps past the
highest 1 dB point seen, at +18 dBm (5 bits) and +16 dBm (6 bits). On commit 5d6646b every 5-bit corner ran; at
6 bits tt_rbcs_cwcs moved by 0.0052 dB at +14 dBm, just past its 1 dB point, against the 0.005 dB that the sweep
holds up to that step, and at reltol 1e-4, as below, it settled and gave its figures (+13.7 dBm, in 699 s of CPU, with the extracted cells). Both records now give every corner's figures.

**The reference state compresses by more than 1 dB at +15 dBm (linearity_ref_compression_stretch, pending).** 1.168
dB at tt and 1.565 dB at fast, met at slow with 0.818 dB; the 6-bit circuit gives 1.738 dB at tt. The row at
+10 dBm is met (at most 0.335 dB). The input P1dB falls from +15.5 dBm at slow, -45 C to +13.3 dBm at 85 C
(`doc/linearity.md`). At +15 dBm each input node swings by about 1.25 V, and the likely cause is the off shunt
switches of the reference state, whose gates sit at 0 V behind 10 kohm and follow about half the swing across
them, so that they open on the peaks. Attempts, at tt:

1. The solver (rejected as a cause). At reltol 1e-4 the figure was 1.184 dB against 1.169 dB.
2. The gates on a fixed 1.05 V supply (rejected). 1.147 dB, so the on switches' overdrive is not the cause.
3. The attenuator switches' junction areas and perimeters set to zero, which leaves the gate-edge part of the
   kit's junction model (a probe, not a circuit). 1.129 dB, so the bottom and isolation-edge junctions are not
   the cause either; the off shunt switches opening on the peaks remain, not yet shown apart.
4. The wider shunt switch of the 1 dB cell of the end state's third attempt. 1.174 dB.

The levers left are the off shunt switches' share of the carrier, the same cell change as for the end state, or
their gates held below VSS, for which the circuit has no supply.

**make linearity stopped at one corner on a time step too small.** At fast MOS with the resistors high and the MIM
low, 27 C, the transient of state 31 stopped at 0.41 ns, in the small-signal step, with trapezoidal integration.
With gear integration at the same reltol the transient ran, but the reference state's -6 dBm step moved by 0.0065
dB between its two windows, against 0.005 dB. At reltol 1e-4 with trapezoidal integration it ran and settled, in
462 s of CPU against 270 to 340 s for the other corners, and `python3 scripts/linearity.py --corners
fast_rwcs_cbcs --tran "klu method=trap reltol=1e-4"` ran that corner again in this way; the record names it.

**make linearity BITS=6 stopped at every corner, then at two.** On commit 3e1e4ac the 6-bit reference state at +20
dBm, about 5 dB past its 1 dB point, moved by 0.020 to 0.033 dB between its two windows after 0.8 ns, against 0.02
dB, at all nine corners, so the 6-bit sweep now ends at +18 dBm. On commit 4980dd9 state 63 moved by 0.0051 dB at
+14 dBm at fast and by 0.0059 dB at -4 dBm at tt_rwcs_cbcs, against 0.005 dB, where its output lies 31 dB below
the input. At reltol 1e-4 both settled (`python3 scripts/linearity.py --bits 6 --corners fast,tt_rwcs_cbcs --tran
"klu method=trap reltol=1e-4"`), in 644 and 619 s of CPU against 361 to 425 s for the others, and the record names
both.
