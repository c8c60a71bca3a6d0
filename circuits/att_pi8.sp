.subckt att_pi8 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses the series arm and a shunt arm runs across the halves at each end
* every ratio-setting resistor is built from one 18.2 ohm rppd unit (w=14u l=0.71u)

* series switches, 140 um (7.2 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=140u l=0.13u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u
xm1n INN gn OUTN VSS sg13_lv_nmos w=140u l=0.13u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 2 units in series (36 ohm)
xr1p1 INP sp1 VSS rppd w=14u l=0.71u
xr1p2 sp1 OUTP VSS rppd w=14u l=0.71u
xr1n1 INN sn1 VSS rppd w=14u l=0.71u
xr1n2 sn1 OUTN VSS rppd w=14u l=0.71u

* shunt arms, 3 units in series a side (55 ohm) with 28 ohm of switch across the halves
xr2p1 INP ap1 VSS rppd w=14u l=0.71u
xr2p2 ap1 ap2 VSS rppd w=14u l=0.71u
xr2p3 ap2 ap VSS rppd w=14u l=0.71u
xr2n1 INN an1 VSS rppd w=14u l=0.71u
xr2n2 an1 an2 VSS rppd w=14u l=0.71u
xr2n3 an2 an VSS rppd w=14u l=0.71u
xm2 ap gsa an VSS sg13_lv_nmos w=36.6u l=0.13u ng=18 as=7.564p ad=6.954p ps=48.11u pd=43.44u
xrga GSH gsa VSS rppd w=0.5u l=19u
xr3p1 OUTP bp1 VSS rppd w=14u l=0.71u
xr3p2 bp1 bp2 VSS rppd w=14u l=0.71u
xr3p3 bp2 bp VSS rppd w=14u l=0.71u
xr3n1 OUTN bn1 VSS rppd w=14u l=0.71u
xr3n2 bn1 bn2 VSS rppd w=14u l=0.71u
xr3n3 bn2 bn VSS rppd w=14u l=0.71u
xm3 bp gsb bn VSS sg13_lv_nmos w=36.6u l=0.13u ng=18 as=7.564p ad=6.954p ps=48.11u pd=43.44u
xrgb GSH gsb VSS rppd w=0.5u l=19u

* phase compensation, 60 fF across each shunt resistor
xc1p INP ap cap_cmim w=6.27u l=6.27u
xc1n INN an cap_cmim w=6.27u l=6.27u
xc2p OUTP bp cap_cmim w=6.27u l=6.27u
xc2n OUTN bn cap_cmim w=6.27u l=6.27u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

* wire load estimate
cw1 INP VSS 3f
cw2 INN VSS 3f
cw3 OUTP VSS 3f
cw4 OUTN VSS 3f
cw5 ap VSS 3f
cw6 an VSS 3f
cw7 bp VSS 3f
cw8 bn VSS 3f
.ends att_pi8
