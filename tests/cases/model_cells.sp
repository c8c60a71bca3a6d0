* cells for the model's known-answer tests

.subckt att_through INP INN OUTP OUTN GSER GSH VSS
* each half a through of two 1 uohm resistors, so that a wire load can sit at its middle
r1p INP midp 1e-6
r2p midp OUTP 1e-6
r1n INN midn 1e-6
r2n midn OUTN 1e-6
* a shunt switch that touches neither half
xm1 shp gs shn VSS sg13_lv_nmos w=2u l=0.13u
xrg gs GSH VSS rppd w=0.5u l=19u b=0
.ends att_through

.subckt att_series INP INN OUTP OUTN GSER GSH VSS
* a series switch of 100 um in each half, drawn as fingers in both orientations
xm1p INP gp OUTP VSS sg13_lv_nmos w=50u l=0.13u
xm2p OUTP gp INP VSS sg13_lv_nmos w=50u l=0.13u
xm1n INN gn OUTN VSS sg13_lv_nmos w=100u l=0.13u
xrgp gp GSER VSS rppd w=0.5u l=19u b=0
xrgn GSER gn VSS rppd w=0.5u l=19u b=0
.ends att_series
