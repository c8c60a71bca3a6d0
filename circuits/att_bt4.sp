.subckt att_bt4 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two arms and the shunt arm runs across the halves
* every ratio-setting resistor is built from rppd units of l=0.5u, so the ends are the same share of each

* series switches, 228 um (4.4 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=228u l=0.13u ng=114 as=43.92p ad=43.32p ps=275.9u pd=271.3u
xm1n INN gn OUTN VSS sg13_lv_nmos w=228u l=0.13u ng=114 as=43.92p ad=43.32p ps=275.9u pd=271.3u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 3 units of 28.6 ohm in parallel (9.5 ohm)
xr1p1 INP midp VSS rppd w=7u l=0.5u
xr1p2 INP midp VSS rppd w=7u l=0.5u
xr1p3 INP midp VSS rppd w=7u l=0.5u
xr2p1 midp OUTP VSS rppd w=7u l=0.5u
xr2p2 midp OUTP VSS rppd w=7u l=0.5u
xr2p3 midp OUTP VSS rppd w=7u l=0.5u
xr1n1 INN midn VSS rppd w=7u l=0.5u
xr1n2 INN midn VSS rppd w=7u l=0.5u
xr1n3 INN midn VSS rppd w=7u l=0.5u
xr2n1 midn OUTN VSS rppd w=7u l=0.5u
xr2n2 midn OUTN VSS rppd w=7u l=0.5u
xr2n3 midn OUTN VSS rppd w=7u l=0.5u

* shunt arm, 2 units in series (59 ohm) a side with 29 ohm of switch across the halves
* the switch is a fifth of the arm because its Ron rises with drive while its gate floats
* its wider junctions and the MIM cost some step, which units narrower than the series arm's restore
xr3p1 midp shp1 VSS rppd w=6.73u l=0.5u
xr3p2 shp1 shp VSS rppd w=6.73u l=0.5u
xr3n1 midn shn1 VSS rppd w=6.73u l=0.5u
xr3n2 shn1 shn VSS rppd w=6.73u l=0.5u
xm2 shp gs shn VSS sg13_lv_nmos w=34.8u l=0.13u ng=17 as=6.919p ad=6.919p ps=43.61u pd=43.61u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 97 fF across each shunt resistor
* the kit's RF MIM, its plate in the RF model's 7 to 75 um; the widest feed the plate takes (w - 1.2 um),
* for the least feed inductance and resistance
xc1p midp shp VSS cap_rfcmim w=8.06u l=8.06u wfeed=6.86u
xc1n midn shn VSS cap_rfcmim w=8.06u l=8.06u wfeed=6.86u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt4
