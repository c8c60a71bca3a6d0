* stand-in replica for the bench tests: 40 ohm of reference, then a resistor that falls as RAIL rises, 55 ohm
* near 0.95 V
.subckt replica REP_F REP_S RAIL VSS
rref REP_F drain 40
brep drain VSS i = v(drain, VSS) * ((min(max(v(RAIL, VSS), 0.5), 1.5) - 0.45) / 27.2)
rsense drain REP_S 1
.ends replica
