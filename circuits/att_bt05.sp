.subckt att_bt05 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two rsil arms and the shunt arm runs across the halves

* series switches, 172 um (5.9 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=172u l=0.13u ng=86 as=33.28p ad=32.68p ps=209.3u pd=204.7u
xm1n INN gn OUTN VSS sg13_lv_nmos w=172u l=0.13u ng=86 as=33.28p ad=32.68p ps=209.3u pd=204.7u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 2.5 ohm each at the shortest rsil the rules allow
xr1p INP midp VSS rsil w=5u l=0.5u
xr2p midp OUTP VSS rsil w=5u l=0.5u
xr1n INN midn VSS rsil w=5u l=0.5u
xr2n midn OUTN VSS rsil w=5u l=0.5u

* shunt arm, 353 ohm a side with 101 ohm of switch across the halves
xr3p midp shp VSS rppd w=2u l=2.455u
xr3n midn shn VSS rppd w=2u l=2.455u
xm2 shp gs shn VSS sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 9.8 fF across each shunt resistor
* cap_cmim, its plate under the RF model's 7 um
xc1p midp shp cap_cmim w=2.56u l=2.56u
xc1n midn shn cap_cmim w=2.56u l=2.56u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt05
