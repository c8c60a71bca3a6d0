.subckt att_bt4 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two arms and the shunt arm runs across the halves
* every ratio-setting resistor is built from one 28.6 ohm rppd unit (w=7u l=0.5u)

* series switches, 228 um (4.4 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=228u l=0.13u ng=114 as=43.92p ad=43.32p ps=275.9u pd=271.3u
xm1n INN gn OUTN VSS sg13_lv_nmos w=228u l=0.13u ng=114 as=43.92p ad=43.32p ps=275.9u pd=271.3u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 3 units in parallel (9.5 ohm)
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

* shunt arm, 2 units in series (57 ohm) a side with 58 ohm of switch across the halves
xr3p1 midp shp1 VSS rppd w=7u l=0.5u
xr3p2 shp1 shp VSS rppd w=7u l=0.5u
xr3n1 midn shn1 VSS rppd w=7u l=0.5u
xr3n2 shn1 shn VSS rppd w=7u l=0.5u
xm2 shp gs shn VSS sg13_lv_nmos w=17.4u l=0.13u ng=9 as=3.596p ad=3.596p ps=23.05u pd=23.05u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 114 fF across each shunt resistor, 4 % below the typical optimum so that the MIM's
* two corners cost alike: the trim reads no capacitance
xc1p midp shp cap_cmim w=8.68u l=8.68u
xc1n midn shn cap_cmim w=8.68u l=8.68u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt4
