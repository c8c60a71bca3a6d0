Design review
=============

The plan was reviewed before design work began, by reading and hand arithmetic. Each finding below is
kept with its failing case, its severity, the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Slow corner at -45 C needs 110 to 130 mV more gate drive than typical; a trim span of 20 mV
       leaves Ron 26 to 37 % high.
     - high
     - Trim span set from the measured need of the slow and fast corners, with the nominal code near
       mid-span. The slow die left short is carried in the error budget.
     - ``rms_atten_error`` and ``function_corners`` at the slow corner; ``make trim CORNER=ss``.
   * - R2
     - Op-amp offset times R_L/R0 moves RAIL past 1.2 V at the fast corner, 3.6 V, 85 C, code 15,
       and ``rail_max`` had no samples.
     - high
     - Op-amp input pair and load of about 200 um² each; mismatch carried in the rail budget;
       ``rail_max`` and ``collector_max`` sampled.
     - ``rail_max`` and ``collector_max`` with 10 samples at every corner.
   * - R3
     - A Banba core resting at zero current passes settling, peak, rail and current rows.
     - high
     - Generator benches start from a VDDA ramp, print the settled RAIL and give a failing figure when
       RAIL never enters 0.7 to 1.2 V. Settling is judged against RAIL at 100 us.
     - ``tests/test_settle.py`` (a waveform that never rises fails); planted fault ``fault_startup``, which
       removes the start-up injector and must fail ``startup_settling``.
   * - R4
     - A Metal1 spacing error in the core GDS is not caught, because kind models runs no DRC or LVS.
     - high
     - The drawn core gets its own configuration of kind analog with DRC, LVS and extraction.
     - ``signoff/atten_core.toml`` (drc and lvs on every drawn cell); planted fault ``fault_layout``,
       which drops a via in the layout script and must fail ``lvs``.
   * - R5
     - Same-signed deterministic errors (Ron, rsil, off-capacitance, wiring) were added as if
       independent.
     - medium
     - Deterministic terms added directly at the worst point, random ones as a root sum of squares.
     - ``make sweep``, recorded in ``doc/sweep.md`` with every state's error.
   * - R6
     - The rail budget had the npn13G2 V_BE shift at the fast corner in the wrong direction.
     - medium
     - hbt_bcs lowers V_BE (rail about -7 mV), hbt_wcs raises it (about +9 mV).
     - ``rail`` bench at every corner.
   * - R7
     - The model omitted wiring capacitance, worth 0.20 dB against a 0.15 dB agreement limit.
     - medium
     - The model reads each core node's capacitance from the simulated netlist.
     - ``tests/test_model.py`` (39 fF at one node); ``model_agreement`` at every corner.
   * - R8
     - rppd ends of a 4 um wide 8 dB Pi cell follow -950 ppm/K and move the 8 dB bit by 0.14 dB.
     - low
     - Each cell's ratio resistors are built from identical unit segments.
     - ``make size`` ratio report in ``doc/sizing.md``; ``rms_atten_error`` at the fast corner, -45 C.
   * - R9
     - A die beyond the trim span is silently trimmed to code 15.
     - medium
     - The trim prints its code and a trim-at-limit figure for codes 0 and 15.
     - ``tests/test_trim.py``; ``trim_at_limit`` printed by the atten bench.
   * - R10
     - During power-up RAIL is 0 V, every switch is off and the core gives about 7 dB, not 15.5 dB.
     - medium
     - The datasheet states the power-up sequence and the unpowered attenuation.
     - ``unpowered_atten_db`` printed by the atten bench, quoted in ``doc/datasheet.md``.
   * - R11
     - Chained elements race on SDO under clock skew.
     - medium
     - SDO is retimed on the SCLK falling edge.
     - ``logic`` bench (two chained elements with a skewed SCLK); ``fault_logic``.
   * - R12
     - An LE with no SCLK edges counts as a good frame and loads ATT = 0.
     - low
     - A good frame has 8 or a larger multiple of 8 bits, and the shift register resets to all ones.
     - ``logic`` bench (LE with no frame after reset).
   * - S1
     - Fast MOS with slow HBT at 85 C, code 15: the plan's budget reaches 1208 to 1225 mV once the
       HBT spreads apart from the MOS, the steeper slope and the mirror and DAC mismatch are counted,
       while ``rail_max`` ties the HBT corner to the MOS corner.
     - high
     - Held for the plan. The measured rail slope for flat Ron is far below the plan's, which lowers
       the 85 C rail; the generator is sized with every mismatch term, and the crossing is kept as a row.
     - ``rail_max_hbt_crossing``: fast MOS, slow HBT, 3.6 V, 85 C, 10 samples, mean plus 3 sigma.

The first landing was reviewed the same way, from its netlists and decks, a CI run on a clean clone and runs
outside CI. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R13
     - Slow MOS with bcs resistors, capacitors and HBT, 3.6 V, 27 C: with VDDA at 0 V the unpowered
       sp analysis ends in NaN inside an npn13G2, the atten bench exits 1 and every row at that point
       fails.
     - high
     - The unpowered state runs in an ngspice process of its own, from a deck with VDDA at 0 V, no
       starting guesses and 10 Gohm from every node to ground, after the powered run, whose figures
       are unchanged.
     - ``make crossings``, with this point among the crossings; the corner ``slow_passives_fast`` in
       ``signoff/verta.toml``, where ``function_corners`` runs the atten bench at 27 C; ``make mismatch``.
   * - R14
     - On the 10 us supply ramp RAIL enters its range at a VDDA of 2.62 to 2.67 V at 85 C, against
       1.68 to 1.77 V at -45 C, only 0.33 V below the lowest supply.
     - medium
     - The hot start was held off in the op-amp, whose input tail sits too low to pull GP down while
       both inputs are near 0 V, until the start-up injector lifted VA through R1. The injector was
       widened from W/L = 0.1 to 1. The startup bench prints the start supply, ``start_vdda_v``.
     - ``startup_supply`` (at most 2.7 V at every corner, -45 and 85 C); the 1 ms ramp runs in
       ``doc/crossings.md``.
   * - R15
     - tt, all five bits from 1 to 0 at once: the series gates draw their charge from RAIL, which dips
       121 mV and recovers within 1 % after 149 ns.
     - medium
     - The datasheet gives the state-switching time at the three corners from a transient bench. A
       larger decoupling capacitor or a stronger follower follows only if that time is poor.
     - ``make switching``, recorded in ``doc/switching.md`` and the datasheet.
   * - R16
     - The start-up releases on the whole branch current, which R1 carries with the npn13G2 off. The
       9 mV designed op-amp offset drives the core on, and without the start-up branch RAIL stays near
       0 V.
     - low
     - None while every start-up row holds. The offset is part of the fitted line and is kept in
       ``doc/budgets.md``.
     - ``fault_startup``; ``make crossings``.
   * - R17
     - Nothing shows what the rail and trim buy. At tt a fixed code 0 gives 0.78 dB RMS error at 27 C
       and 1.13 dB at -45 C, code 15 gives 0.53 to 0.56 dB, the trimmed rail 0.10 to 0.11 dB, and the
       slope for flat Ron is 0.36 mV/K, not 2 mV/K.
     - medium
     - One make target runs the whole circuit with its gates on a fixed supply, on the untrimmed rail
       and on the trimmed rail over corners and temperatures, and the datasheet plots the three.
     - ``make compare``, recorded in ``doc/compare.md`` and plotted in the datasheet.
   * - R18
     - ff, 3.0 V, 85 C, wcs passives: one attenuator run takes 89 to 95 s of ngspice CPU against 4 to
       10 s elsewhere.
     - low
     - None. CI time is to be watched once the extracted core adds nodes.
     - ``ngspice_cpu_s`` printed by the atten bench, recorded in ``doc/crossings.md``.
   * - R19
     - A clean-clone CI run, 8 jobs: 3 of 90 attenuator runs at slow, 3.0 V, 85 C passed the bench's
       own 9 minute limit, and 7 of 10 samples there fell back to gmin stepping in every state, at 290
       to 514 s of CPU. The whole CI took 46 minutes.
     - high
     - Every node of the generator starts each operating point from the point's own
       solution, carried from the trim by dc sweeps of VDDA and of the temperature; the unpowered state
       runs with node damping. Each bench counts the operating points that needed a fallback, and no
       bench keeps a time-out in seconds.
     - ``op_fallbacks`` (10 samples at tt, slow and fast, -45, 27 and 85 C), ``op_fallbacks_corners``,
       ``model_op_fallbacks``, ``switching_op_fallbacks``, ``cosim_op_fallbacks``; the clean-clone CI
       time and the worst run's CPU in ``doc/failures.md``.
   * - R20
     - ``make compare``, extracted core, no mismatch: a fixed 0.95 V gate supply gave 0.402 dB worst
       over nine points and the trimmed rail 0.459 dB. The trim set the replica's absolute Ron while the
       attenuating resistors move with their own corner.
     - high
     - The replica carries a 40 ohm reference of the cells' own rppd unit between REP_F and the switch
       drain, and the trim chooses the code that brings Ron over that reference to the typical die's
       ratio, from one forced current. The DAC step is 19 mV, so that no die of the mismatch record
       trims at code 0 or 15. The fixed supply still wins at three points, where the error follows the
       MIM capacitors, which a dc trim cannot read; these are listed in ``doc/compare.md``.
     - ``make compare`` (``doc/compare.md``), ``make reference`` (``doc/reference.md``), the trim table
       of ``doc/mismatch.md``, ``rail_max_hbt_crossing`` for the top of the span.
   * - R21
     - README's results were prose that pointed to the datasheet, and the datasheet named the
       switching record without its figures.
     - medium
     - README opens with what the IP is, its block diagram and a table of every binding row; the
       datasheet gives the switching time and RAIL dip at each corner from the signoff run.
     - Reading README and ``doc/datasheet.md``; ``switching_op_fallbacks`` runs the switching bench
       at tt, slow and fast in every signoff run.
   * - R22
     - Return loss 10.69 dB at slow, -45 C, mismatch sample 2, against at least 10 dB.
     - medium
     - The end cells and the series inductors were retuned for at least 12 dB at every corner with
       mismatch: the end inductors went from 22 pH to 107 and 41 pH, the 0.5 dB cell took a wider
       series switch and a smaller MIM, the 1 dB cell a wider shunt switch and a larger MIM, and the
       inner inductors were refitted so that no corner's RMS error rose.
     - ``return_loss`` at every corner and temperature with 10 samples; ``rms_atten_error`` and
       ``rms_phase_error`` for what the retune holds.
   * - R23
     - The routed verta_ctrl has 0.154 ns of hold slack at its worse corner with a 5% derate.
     - low
     - None while it is positive; the datasheet's serial timing states both slacks.
     - ``logic_hold_slack``.

The 6-bit version was reviewed in the same way before it landed, by reading its cells, core, top, logic and
configuration and by hand arithmetic, with no simulation. The runs named below were made afterwards on the
extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - att_pi16's four 238 fF MIMs are simulated as cap_cmim, a capacitor and 55 mohm, and the
       extraction gives capacitance only. The kit's cap_rfcmim of the same plate carries about 5 pH of
       plate inductance and 13 pH with its feed and skin terms, which makes the MIM act 3 to 17 % larger
       at 32 GHz, beyond the wcs points that the cell was fitted at.
     - high
     - Closed by R32: every attenuator MIM of 7 um and more is drawn, extracted and simulated as the kit's
       cap_rfcmim, and the cells and series inductors are refitted on it. Before that, a series inductor ahead
       of every MIM of the extracted cells, scaled by plate length from the kit's cap_rfcmim, had moved the
       6-bit core at slow, -45 C from 0.409 dB and 2.28 deg to 0.853 dB and 4.28 deg with 13 pH.
     - R32.
   * - S2
     - The 6-bit rows run at the nine points that its inductors and att_pi16 were fitted at, with two
       mismatch samples a point, and the configuration has no locked limits, no crossings, no model row
       and no planted fault.
     - medium
     - The rows are the project's own, at the limits of the specification's 5-bit rows, and README says
       so. The longer mismatch record is a make target. Crossings, the model and a planted fault stay with
       the 5-bit circuit, whose cells and generator the 6-bit one shares.
     - ``make mismatch BITS=6`` (doc/mismatch6.md); the verta6 rows in every CI run.
   * - S3
     - VDDA up while VDDD is still off: verta_ctrl drives nothing, the drivers read their inputs as low,
       and once RAIL is up the core rests in state 0, 15.5 dB (5-bit) or 31.5 dB (6-bit) above the
       reset state.
     - medium
     - The datasheet gives the supply order: VDDD first with RST_N low, then VDDA.
     - The datasheet's power-up section.
   * - S4
     - The 6-bit bench left out the unpowered state, so its attenuation before RAIL is up was never
       shown, and the datasheet quoted the 5-bit figure alone.
     - medium
     - The 6-bit bench measures the unpowered state as the 5-bit one does, and the datasheet gives the
       figure of each width (at tt, 27 C the 6-bit core passes the band with at least 21.4 dB of loss
       unpowered, where state 63 adds 31.5 dB to the reference state's 7.9 dB).
     - ``unpowered_atten_db`` of every atten6 run.
   * - S5
     - A 6-bit die with MODE6 low or open holds ATT[5] low, so reset gives 15.5 dB and a frame for state
       40 loads state 8, with ERR low, and no row drives verta_ctrl into the 6-bit core.
     - medium
     - The datasheet states that MODE6 is tied on the die, to VDDD with the 6-bit core and to VSS with
       the 5-bit core, and never left open. A mixed-signal run loads state 42 from reset into the 6-bit
       core with MODE6 high.
     - ``cosim_state`` and ``cosim_step`` of signoff/verta6.toml at tt.
   * - S6
     - The 6-bit switching time was not run. On the carry from state 32 to 31 the 16 dB cell lets go
       within about 2 ns while the wide series switches of the small bits take 3 to 4 ns, so the output may
       pass near state 0 for a moment, and the rail carries one more driver.
     - low
     - The switching bench takes the 6-bit core, steps 63 to 0 and back and the carry 32 to 31 and back,
       and records the carry's excursion beyond both end states. Equal gate time constants across the cells
       are not tried.
     - ``make switching BITS=6`` (doc/switching6.md).

The fifth landing (the 6-bit mode and the generator's drawn cells) was reviewed from a CI run on a clean clone
with an empty HOME, a second mismatch draw and runs at corners that CI did not run. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R24
     - Extracted core, no mismatch, 27 C, resistors at bcs with the MIM at wcs: 0.550 dB and 2.67 deg
       at ff, 3.6 V; the trimmed rail lost against a fixed 0.95 V supply at three of four such points.
       The CI corners move the resistors and the MIM together, where the rppd reference's
       over-correction cancels most of the MIM's effect.
     - high
     - Six split corners (tt, ss and ff, each with the resistors and the MIM at opposite corners) stand
       in both whole-circuit configurations, so function_corners and op_fallbacks_corners cover them,
       with rows for phase and return loss there and stretch rows with mismatch at the two worst splits.
       The aim of 0.5 dB and 3 deg with mismatch is not reached: four attempts (an off NMOS, a MOS gate
       capacitor, smaller MIMs with an rsil reference) either left the MIM in the errors or moved them
       onto the specification's corners, and the cells and the rppd reference stay.
     - ``function_corners``, ``split_phase_error``, ``split_return_loss`` and the split stretch rows of
       both configurations; ``make compare`` and ``make mismatch`` at the splits; ``split_stretch`` in
       signoff/pending; doc/failures.md (Split corners).
   * - R25
     - ``make size`` stopped on att_bt05's resistor list.
     - medium
     - The sizing table follows the present cells, the 16 dB cell among them, and the record names its
       commit. Each make target of the specification ran once from a fresh clone.
     - doc/targets.md, doc/sizing.md.
   * - R26
     - The switching, model, crossings and mismatch records were made on older circuits or name no
       commit.
     - medium
     - Each was made again on the circuits that CI signs off, and each names its commit.
     - The commit line of each record; doc/targets.md.
   * - R27
     - No bench, record or datasheet line gave compression or the largest input.
     - medium
     - A transient bench of the whole circuit at 28 GHz from 50 ohm sources steps the available input
       power through the reference and end states; project rows hold the compression at +10 dBm and the
       end state's attenuation at 0 dBm at the three CI corners of both widths, with stretch rows at +15
       and +5 dBm, and ``make linearity`` sweeps every corner with a two-tone intercept at tt.
     - The linearity rows of both configurations; doc/linearity.md and doc/linearity6.md; the datasheet's
       linearity table.
   * - R28
     - The trim read a schematic replica beside an extracted core.
     - medium
     - The replica is drawn by the core's layout script from the core's switch fingers and rppd unit, and
       every whole-circuit run simulates its extraction. Its trim ratios at every code agree with the
       schematic's to four digits, so the target stands.
     - signoff/replica.toml (DRC, LVS, ``replica_ratio``); the replica's layout key in both whole-circuit
       configurations.
   * - R29
     - The DAC's fixed part and code units had different geometries, and m= shared one draw.
     - low
     - Done when gen_mirror was drawn: one 3u/7.5u unit, each an instance of its own, for the fixed part
       and every code unit, with dummies.
     - ``mirror_ratio_error`` of signoff/gen_mirror.toml, with mismatch.
   * - R30
     - README's two commands assumed the Python packages.
     - low
     - ``make sim`` and ``make test`` install requirements.txt through a stamp in build/. Both ran in a
       fresh clone with an empty HOME and a new virtual environment without the packages.
     - Running the two commands so.
   * - R31
     - The rail is a line in temperature while the gate voltage that holds Ron is convex; at fast, 85 C
       it sits 24 mV below.
     - medium
     - Not built. A curvature term that lifts the rail by 24 mV at fast, 85 C lifts code 15 there by as
       much, and the highest rail with fast MOS and slow HBT at 85 C is 1.194 V against the 1.2 V limit;
       the top of the span is set by the slow crossings' trim. The 6-bit stretch rows at fast, 85 C, which
       this would serve, stay open.
     - ``stretch_6bit`` in signoff/pending; ``rail_max_hbt_crossing``.

The sixth landing (the process splits, linearity and the drawn replica) was reviewed from a CI run on a clean
clone with an empty HOME and from the cells simulated on the kit's RF MIM model. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R32
     - With each attenuator MIM simulated as the kit's cap_rfcmim of the same plate, the 6-bit core
       misses 0.8 dB at slow, -45 C and reaches 1.31 dB and 5.43 deg at ff with the resistors at bcs and
       the MIM at wcs; the 5-bit core reaches 0.667 dB there.
     - high
     - The MIMs of att_bt4, att_pi8 and att_pi16 (8.06, 9.31 and 13.11 um) are the kit's rfcmim, with the
       widest feed each plate takes, drawn with their guard rings tied to VSS, extracted by Magic as
       cap_rfcmim and simulated so in every row; the smaller ones of the 0.5, 1 and 2 dB cells stay cap_cmim,
       under the RF model's 7 um. Every MIM and both cores' series inductors were refitted together over the
       three corners and six splits at -45, 27 and 85 C (doc/failures.md, RF MIM). signoff's match copies
       the feed width from the schematic and does not see the ring's tie or the substrate pin, so a test of
       the drawn cells stands in. The Python model takes each RF MIM as the capacitance and resistance that
       it shows at 28.5 GHz, and meets the bench within 0.043 dB (fast, CI run of commit 5fa492b) against
       0.006 dB on cap_cmim (CI run of commit 1e82c2d).
     - Every attenuator row of both widths on the extracted cells; ``rf_mim_match`` in signoff/pending;
       tests/test_rf_mim_layout.py.
   * - R33
     - The 6-bit split rows ran at 27 C alone and without mismatch, while fast_rbcs_cwcs misses 0.8 dB at
       -45 C, and with mismatch at 27 C too.
     - high
     - The split rows of signoff/verta6.toml run at -45, 27 and 85 C, and both whole-circuit
       configurations hold a row at 0.8 dB with mismatch at their two worst splits
       (``split_atten_error_mismatch``, four samples at 5 bits and two at 6). After the refit of R32 the
       6-bit splits give at most 0.701 dB without mismatch (fast_rbcs_cwcs, -45 C) and 0.656 dB with it, and
       the 5-bit splits meet the 0.5 dB and 3 deg stretch rows with mismatch. The MIM's plus and minus 10 %
       now bound the 6-bit core from both sides: fast, 85 C (MIM low) gives 0.752 dB with mismatch (all in
       the CI run of commit 5fa492b). The 100-sample record gives 0.828 dB at worst there, past the 0.8 dB of
       the specification at a point whose CI row holds two samples, and 0.730 dB with 4.45 deg at worst at
       tt_rbcs_cwcs (0.900 dB and 5.09 deg before); the fast miss is listed open (mismatch_6bit_fast).
     - ``split_atten_error`` and ``split_atten_error_mismatch`` of both configurations; doc/mismatch6.md;
       ``mismatch_6bit_fast`` in signoff/pending.
   * - R34
     - ``.ci/run`` took 2126 s on a clean clone, over the 30 minutes that CI aims at.
     - medium
     - The trim search reads four codes by successive approximation in place of all 16, the carry to a
       point heats in one step and skips the moves that the point does not need, the co-simulation drives
       its carrier only where its rows read it, and the drawn blocks' configurations run on a lane of their
       own. ``.ci/run`` prints its time. Where the time goes is in doc/budgets.md (Simulation time).
     - The time that ``.ci/run`` prints.
   * - R35
     - Thin margins: phase margin 57.07 deg against 55, the highest rail with fast MOS and slow HBT at
       85 C 1.194 V against 1.2 V, and the 6-bit split row 0.790 dB against 0.8 dB.
     - low
     - The refit changed no generator circuit and no trim target, so the phase margin and the rail rows did
       not move; the 6-bit split row now has 0.099 dB of margin. The refit does not leave a smaller need for
       a rail curvature term (R31). With the gates moved off the trimmed rail in the cascade of the extracted
       cells, the 6-bit core at fast, 85 C gives 0.716, 0.579 and 0.462 dB at 0, +20 and +40 mV, so its 0.5
       dB stretch row asks about 35 mV there (24 mV before), while fast_rbcs_cwcs at -45 C asks the rail lower
       (0.461 dB at -20 mV, 0.926 dB at +20 mV). A term that lifts both ends of the line cannot serve both,
       and 35 mV at 85 C would take the highest rail with fast MOS and slow HBT past 1.2 V. The 5-bit
       co-simulated step from state 31 to the serially loaded state 21 at slow is now the thinnest row (-0.2995
       dB against plus or minus 0.3 dB, in the CI run of commit 5fa492b).
     - ``phase_margin``, ``rail_max_hbt_crossing``, the split rows and ``cosim_step``.
   * - R36
     - A VDDA rise faster than 10 us, or a fast VDDA step, drives RAIL above 1.2 V.
     - low
     - No circuit change; the datasheet sets the slowest rise and a steady VDDA.
     - Datasheet, Operating conditions and Power-up.
