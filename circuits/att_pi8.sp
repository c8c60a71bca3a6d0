.subckt att_pi8 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses the series arm and a shunt arm runs across the halves at each end
* every ratio-setting resistor is built from one 14.3 ohm rppd unit (w=14u l=0.5u)

* series switches, 140 um (7.2 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=140u l=0.13u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u
xm1n INN gn OUTN VSS sg13_lv_nmos w=140u l=0.13u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 2 units in series (29 ohm)
xr1p1 INP sp1 VSS rppd w=14u l=0.5u
xr1p2 sp1 OUTP VSS rppd w=14u l=0.5u
xr1n1 INN sn1 VSS rppd w=14u l=0.5u
xr1n2 sn1 OUTN VSS rppd w=14u l=0.5u

* shunt arms, 3 units in series a side (43 ohm) with 18 ohm of switch across the halves
xr2p1 INP ap1 VSS rppd w=14u l=0.5u
xr2p2 ap1 ap2 VSS rppd w=14u l=0.5u
xr2p3 ap2 ap VSS rppd w=14u l=0.5u
xr2n1 INN an1 VSS rppd w=14u l=0.5u
xr2n2 an1 an2 VSS rppd w=14u l=0.5u
xr2n3 an2 an VSS rppd w=14u l=0.5u
xm2 ap gsa an VSS sg13_lv_nmos w=54.9u l=0.13u ng=27 as=10.74p ad=10.74p ps=67.49u pd=67.49u
xrga GSH gsa VSS rppd w=0.5u l=19u
xr3p1 OUTP bp1 VSS rppd w=14u l=0.5u
xr3p2 bp1 bp2 VSS rppd w=14u l=0.5u
xr3p3 bp2 bp VSS rppd w=14u l=0.5u
xr3n1 OUTN bn1 VSS rppd w=14u l=0.5u
xr3n2 bn1 bn2 VSS rppd w=14u l=0.5u
xr3n3 bn2 bn VSS rppd w=14u l=0.5u
xm3 bp gsb bn VSS sg13_lv_nmos w=54.9u l=0.13u ng=27 as=10.74p ad=10.74p ps=67.49u pd=67.49u
xrgb GSH gsb VSS rppd w=0.5u l=19u

* phase compensation, 130 fF across each shunt resistor
* the kit's RF MIM, its plate in the RF model's 7 to 75 um; the widest feed the plate takes (w - 1.2 um),
* for the least feed inductance and resistance
xc1p INP ap VSS cap_rfcmim w=9.31u l=9.31u wfeed=8.11u
xc1n INN an VSS cap_rfcmim w=9.31u l=9.31u wfeed=8.11u
xc2p OUTP bp VSS cap_rfcmim w=9.31u l=9.31u wfeed=8.11u
xc2n OUTN bn VSS cap_rfcmim w=9.31u l=9.31u wfeed=8.11u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_pi8
