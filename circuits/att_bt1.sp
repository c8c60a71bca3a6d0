.subckt att_bt1 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two rsil arms and the shunt arm runs across the halves

* series switches, 90 um (11.3 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=90u l=0.13u ng=45 as=17.4p ad=17.4p ps=109.4u pd=109.4u
xm1n INN gn OUTN VSS sg13_lv_nmos w=90u l=0.13u ng=45 as=17.4p ad=17.4p ps=109.4u pd=109.4u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 2.3 ohm each, widened because rsil is at its shortest
xr1p INP midp VSS rsil w=5.38u l=0.5u
xr2p midp OUTP VSS rsil w=5.38u l=0.5u
xr1n INN midn VSS rsil w=5.38u l=0.5u
xr2n midn OUTN VSS rsil w=5.38u l=0.5u

* shunt arm, 2 units in series (106 ohm) a side with 175 ohm of switch across the halves
* the switch is kept under half of the arm because its Ron rises with drive while its gate floats
xr3p1 midp shp1 VSS rppd w=3.75u l=0.5u
xr3p2 shp1 shp VSS rppd w=3.75u l=0.5u
xr3n1 midn shn1 VSS rppd w=3.75u l=0.5u
xr3n2 shn1 shn VSS rppd w=3.75u l=0.5u
xm2 shp gs shn VSS sg13_lv_nmos w=5.8u l=0.13u ng=3 as=1.392p ad=1.392p ps=9.173u pd=9.173u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 23 fF across each shunt resistor
* cap_cmim, its plate under the RF model's 7 um
xc1p midp shp cap_cmim w=3.89u l=3.89u
xc1n midn shn cap_cmim w=3.89u l=3.89u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt1
