.subckt att_bt1 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two rsil arms and the shunt arm runs across the halves

* series switches, 88 um (11.5 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=88u l=0.13u ng=44 as=17.32p ad=16.72p ps=109.3u pd=104.7u
xm1n INN gn OUTN VSS sg13_lv_nmos w=88u l=0.13u ng=44 as=17.32p ad=16.72p ps=109.3u pd=104.7u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 2.5 ohm each
xr1p INP midp VSS rsil w=5u l=0.53u
xr2p midp OUTP VSS rsil w=5u l=0.53u
xr1n INN midn VSS rsil w=5u l=0.53u
xr2n midn OUTN VSS rsil w=5u l=0.53u

* shunt arm, 29 ohm a side with 445 ohm of switch across the halves
* most of this arm is the switch, whose Ron the rail holds flat
xr3p midp shp VSS rppd w=10u l=0.85u
xr3n midn shn VSS rppd w=10u l=0.85u
xm2 shp gs shn VSS sg13_lv_nmos w=2.28u l=0.13u ng=1 as=0.7752p ad=0.7752p ps=5.24u pd=5.24u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 14 fF across each shunt resistor
xc1p midp shp cap_cmim w=2.96u l=2.96u
xc1n midn shn cap_cmim w=2.96u l=2.96u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt1
