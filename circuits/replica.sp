.subckt replica REP_F REP_S RAIL VSS
* one 20 um slice of the series switches, same 2 um fingers and gate network

* driver held on
xmp drive VSS RAIL RAIL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn drive VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg drive gate VSS rppd w=0.5u l=19u

* switch, forced at the drain
xm REP_F gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* sense wire from the drain, through a resistor that carries no current while REP_S is read
xrs REP_F REP_S VSS rppd w=0.5u l=1.5u

* wire load estimate
c1 gate VSS 2f
c2 REP_F VSS 3f
.ends replica
