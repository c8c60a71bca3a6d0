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

* shunt arm, 34 ohm a side with 350 ohm of switch across the halves
* most of this arm is the switch, whose Ron the rail holds flat
xr3p midp shp VSS rppd w=10u l=1.045u
xr3n midn shn VSS rppd w=10u l=1.045u
xm2 shp gs shn VSS sg13_lv_nmos w=2.9u l=0.13u ng=1 as=0.986p ad=0.986p ps=6.48u pd=6.48u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 26 fF across each shunt resistor, 4 % below the typical optimum so that the MIM's
* two corners cost alike: the trim reads no capacitance
xc1p midp shp cap_cmim w=4.09u l=4.09u
xc1n midn shn cap_cmim w=4.09u l=4.09u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt1
