.subckt att_bt2 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses a T of two arms and the shunt arm runs across the halves
* every ratio-setting resistor is built from one 51.4 ohm rppd unit (w=5u l=0.72u)

* series switches, 192 um (5.3 ohm)
xm1p INP gp OUTP VSS sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u
xm1n INN gn OUTN VSS sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 7 units in parallel (7.3 ohm)
xr1p1 INP midp VSS rppd w=5u l=0.72u
xr1p2 INP midp VSS rppd w=5u l=0.72u
xr1p3 INP midp VSS rppd w=5u l=0.72u
xr1p4 INP midp VSS rppd w=5u l=0.72u
xr1p5 INP midp VSS rppd w=5u l=0.72u
xr1p6 INP midp VSS rppd w=5u l=0.72u
xr1p7 INP midp VSS rppd w=5u l=0.72u
xr2p1 midp OUTP VSS rppd w=5u l=0.72u
xr2p2 midp OUTP VSS rppd w=5u l=0.72u
xr2p3 midp OUTP VSS rppd w=5u l=0.72u
xr2p4 midp OUTP VSS rppd w=5u l=0.72u
xr2p5 midp OUTP VSS rppd w=5u l=0.72u
xr2p6 midp OUTP VSS rppd w=5u l=0.72u
xr2p7 midp OUTP VSS rppd w=5u l=0.72u
xr1n1 INN midn VSS rppd w=5u l=0.72u
xr1n2 INN midn VSS rppd w=5u l=0.72u
xr1n3 INN midn VSS rppd w=5u l=0.72u
xr1n4 INN midn VSS rppd w=5u l=0.72u
xr1n5 INN midn VSS rppd w=5u l=0.72u
xr1n6 INN midn VSS rppd w=5u l=0.72u
xr1n7 INN midn VSS rppd w=5u l=0.72u
xr2n1 midn OUTN VSS rppd w=5u l=0.72u
xr2n2 midn OUTN VSS rppd w=5u l=0.72u
xr2n3 midn OUTN VSS rppd w=5u l=0.72u
xr2n4 midn OUTN VSS rppd w=5u l=0.72u
xr2n5 midn OUTN VSS rppd w=5u l=0.72u
xr2n6 midn OUTN VSS rppd w=5u l=0.72u
xr2n7 midn OUTN VSS rppd w=5u l=0.72u

* shunt arm, 3 units in series (154 ohm) a side with 59 ohm of switch across the halves
xr3p1 midp shp1 VSS rppd w=5u l=0.72u
xr3p2 shp1 shp2 VSS rppd w=5u l=0.72u
xr3p3 shp2 shp VSS rppd w=5u l=0.72u
xr3n1 midn shn1 VSS rppd w=5u l=0.72u
xr3n2 shn1 shn2 VSS rppd w=5u l=0.72u
xr3n3 shn2 shn VSS rppd w=5u l=0.72u
xm2 shp gs shn VSS sg13_lv_nmos w=17.2u l=0.13u ng=8 as=3.913p ad=3.268p ps=25.14u pd=20.24u
xrgs GSH gs VSS rppd w=0.5u l=19u

* phase compensation, 18 fF across each shunt resistor
xc1p midp shp cap_cmim w=3.37u l=3.37u
xc1n midn shn cap_cmim w=3.37u l=3.37u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

* wire load estimate
cw1 INP VSS 3f
cw2 INN VSS 3f
cw3 OUTP VSS 3f
cw4 OUTN VSS 3f
cw5 midp VSS 3f
cw6 midn VSS 3f
cw7 shp VSS 3f
cw8 shn VSS 3f
.ends att_bt2
