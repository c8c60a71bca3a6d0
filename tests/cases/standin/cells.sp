* stand-in replica for the bench tests: a resistor that falls as RAIL rises, 55 ohm near 0.95 V
.subckt replica REP_F REP_S RAIL VSS
brep REP_F VSS i = v(REP_F, VSS) * ((min(max(v(RAIL, VSS), 0.5), 1.5) - 0.45) / 27.2)
rsense REP_F REP_S 1
.ends replica
