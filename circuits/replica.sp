.subckt replica REP_F REP_S RAIL VSS
* one 20 um slice of the series switches, same 2 um fingers and gate network

* driver held on
xmp drive VSS RAIL RAIL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn drive VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg drive gate VSS rppd w=0.5u l=19u

* reference, 40 ohm between REP_F and the drain
* Built from the 2 dB cell's unit (w=5u l=0.5u), so that its ends are the same share as in every rppd arm of
* the cells and it follows their corner. Sixteen units, 4 in series by 4 in parallel, average the unit's
* mismatch to about 0.4 %.
xref11 REP_F ref1 VSS rppd w=5u l=0.5u
xref12 REP_F ref1 VSS rppd w=5u l=0.5u
xref13 REP_F ref1 VSS rppd w=5u l=0.5u
xref14 REP_F ref1 VSS rppd w=5u l=0.5u
xref21 ref1 ref2 VSS rppd w=5u l=0.5u
xref22 ref1 ref2 VSS rppd w=5u l=0.5u
xref23 ref1 ref2 VSS rppd w=5u l=0.5u
xref24 ref1 ref2 VSS rppd w=5u l=0.5u
xref31 ref2 ref3 VSS rppd w=5u l=0.5u
xref32 ref2 ref3 VSS rppd w=5u l=0.5u
xref33 ref2 ref3 VSS rppd w=5u l=0.5u
xref34 ref2 ref3 VSS rppd w=5u l=0.5u
xref41 ref3 drain VSS rppd w=5u l=0.5u
xref42 ref3 drain VSS rppd w=5u l=0.5u
xref43 ref3 drain VSS rppd w=5u l=0.5u
xref44 ref3 drain VSS rppd w=5u l=0.5u

* switch
xm drain gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* sense wire from the drain, through a resistor that carries no current while REP_S is read
xrs drain REP_S VSS rppd w=0.5u l=1.5u
.ends replica
