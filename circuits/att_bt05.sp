.subckt att_bt05 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two rsil arms and the shunt arm runs across the halves

* series switches, 142 um (7.1 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=142u l=0.13u ng=71 as=27.28p ad=27.28p ps=171.3u pd=171.3u
xm1n INN gn OUTN VSS sg13_lv_nmos w=142u l=0.13u ng=71 as=27.28p ad=27.28p ps=171.3u pd=171.3u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 2.6 ohm each
xr1p INP midp VSS rsil w=5u l=0.57u
xr2p midp OUTP VSS rsil w=5u l=0.57u
xr1n INN midn VSS rsil w=5u l=0.57u
xr2n midn OUTN VSS rsil w=5u l=0.57u

* shunt arm, 471 ohm a side with 80 ohm of switch across the halves
xr3p midp shp VSS rppd w=2u l=3.365u
xr3n midn shn VSS rppd w=2u l=3.365u
xm2 shp gs shn VSS sg13_lv_nmos w=12.6u l=0.13u ng=6 as=3.024p ad=2.394p ps=19.68u pd=14.88u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 8.6 fF across each shunt resistor
xc1p midp shp cap_cmim w=2.4u l=2.4u
xc1n midn shn cap_cmim w=2.4u l=2.4u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt05
