.subckt att_bt2 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two arms and the shunt arm runs across the halves
* every ratio-setting resistor is built from one 40.0 ohm rppd unit (w=5u l=0.5u)

* series switches, 192 um (5.3 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u
xm1n INN gn OUTN VSS sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 7 units in parallel (5.7 ohm)
xr1p1 INP midp VSS rppd w=5u l=0.5u
xr1p2 INP midp VSS rppd w=5u l=0.5u
xr1p3 INP midp VSS rppd w=5u l=0.5u
xr1p4 INP midp VSS rppd w=5u l=0.5u
xr1p5 INP midp VSS rppd w=5u l=0.5u
xr1p6 INP midp VSS rppd w=5u l=0.5u
xr1p7 INP midp VSS rppd w=5u l=0.5u
xr2p1 midp OUTP VSS rppd w=5u l=0.5u
xr2p2 midp OUTP VSS rppd w=5u l=0.5u
xr2p3 midp OUTP VSS rppd w=5u l=0.5u
xr2p4 midp OUTP VSS rppd w=5u l=0.5u
xr2p5 midp OUTP VSS rppd w=5u l=0.5u
xr2p6 midp OUTP VSS rppd w=5u l=0.5u
xr2p7 midp OUTP VSS rppd w=5u l=0.5u
xr1n1 INN midn VSS rppd w=5u l=0.5u
xr1n2 INN midn VSS rppd w=5u l=0.5u
xr1n3 INN midn VSS rppd w=5u l=0.5u
xr1n4 INN midn VSS rppd w=5u l=0.5u
xr1n5 INN midn VSS rppd w=5u l=0.5u
xr1n6 INN midn VSS rppd w=5u l=0.5u
xr1n7 INN midn VSS rppd w=5u l=0.5u
xr2n1 midn OUTN VSS rppd w=5u l=0.5u
xr2n2 midn OUTN VSS rppd w=5u l=0.5u
xr2n3 midn OUTN VSS rppd w=5u l=0.5u
xr2n4 midn OUTN VSS rppd w=5u l=0.5u
xr2n5 midn OUTN VSS rppd w=5u l=0.5u
xr2n6 midn OUTN VSS rppd w=5u l=0.5u
xr2n7 midn OUTN VSS rppd w=5u l=0.5u

* shunt arm, 3 units in series (120 ohm) a side with 115 ohm of switch across the halves
xr3p1 midp shp1 VSS rppd w=5u l=0.5u
xr3p2 shp1 shp2 VSS rppd w=5u l=0.5u
xr3p3 shp2 shp VSS rppd w=5u l=0.5u
xr3n1 midn shn1 VSS rppd w=5u l=0.5u
xr3n2 shn1 shn2 VSS rppd w=5u l=0.5u
xr3n3 shn2 shn VSS rppd w=5u l=0.5u
xm2 shp gs shn VSS sg13_lv_nmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 37 fF across each shunt resistor
* cap_cmim, its plate under the RF model's 7 um
xc1p midp shp cap_cmim w=4.97u l=4.97u
xc1n midn shn cap_cmim w=4.97u l=4.97u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_bt2
