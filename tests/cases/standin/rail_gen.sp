* stand-in gate-rail generator for the bench tests: 0.82 V plus 14 mV a code while VDDA is up
.subckt rail_gen TRIM0 TRIM1 TRIM2 TRIM3 RAIL VDDA VDDD VSS
.param threshold = 0.6
brail raw VSS v = u(v(VDDA, VSS) - 2.5) * (0.82 + 0.014 * (u(v(TRIM0, VSS) - threshold)
+ + 2 * u(v(TRIM1, VSS) - threshold) + 4 * u(v(TRIM2, VSS) - threshold) + 8 * u(v(TRIM3, VSS) - threshold)))
rout raw RAIL 10
rload RAIL VSS 100k

* the nodes that the bench gives starting guesses, as in the real generator
rva va VSS 1meg
rvb vb VSS 1meg
rgp gp VSS 1meg
rvg vg VSS 1meg
xamp VSS standin_amp
xcore VSS standin_core
.ends rail_gen

.subckt standin_amp VSS
rx1 x1 VSS 1meg
rx2 x2 VSS 1meg
.ends standin_amp

.subckt standin_core VSS
rc2 c2 VSS 1meg
.ends standin_core
