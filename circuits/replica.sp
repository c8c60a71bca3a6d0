.subckt replica REP_F REP_S RAIL VSS
* one 20 um slice of the series switches, same 2 um fingers and gate network

* driver held on
xmp drive VSS RAIL RAIL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn drive VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg drive gate VSS rppd w=0.5u l=19u

* reference, 40 ohm between REP_F and the drain
* Sixteen of the 0.5 dB cell's rsil units (w=5u l=0.5u) in series, which average the unit's mismatch to a quarter.
* The cells ask Ron to follow the rppd sheet by 3.0 % at its corner, the rsil sheet by 0.5 % and both together by
* 3.5 %, while an rppd unit moves 6.5 % and an rsil unit, mostly contact, 3.9 %. The resistors move together at
* every corner, so the unit that moves least, with no rppd share, is the nearest to what the cells ask.
xref01 REP_F ref1 VSS rsil w=5u l=0.5u
xref02 ref1 ref2 VSS rsil w=5u l=0.5u
xref03 ref2 ref3 VSS rsil w=5u l=0.5u
xref04 ref3 ref4 VSS rsil w=5u l=0.5u
xref05 ref4 ref5 VSS rsil w=5u l=0.5u
xref06 ref5 ref6 VSS rsil w=5u l=0.5u
xref07 ref6 ref7 VSS rsil w=5u l=0.5u
xref08 ref7 ref8 VSS rsil w=5u l=0.5u
xref09 ref8 ref9 VSS rsil w=5u l=0.5u
xref10 ref9 ref10 VSS rsil w=5u l=0.5u
xref11 ref10 ref11 VSS rsil w=5u l=0.5u
xref12 ref11 ref12 VSS rsil w=5u l=0.5u
xref13 ref12 ref13 VSS rsil w=5u l=0.5u
xref14 ref13 ref14 VSS rsil w=5u l=0.5u
xref15 ref14 ref15 VSS rsil w=5u l=0.5u
xref16 ref15 drain VSS rsil w=5u l=0.5u

* switch
xm drain gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* sense wire from the drain, through a resistor that carries no current while REP_S is read
xrs drain REP_S VSS rppd w=0.5u l=1.5u

* wire load estimate
c1 gate VSS 2f
c2 drain VSS 3f
c3 REP_F VSS 3f
.ends replica
