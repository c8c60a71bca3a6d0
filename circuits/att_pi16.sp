.subckt att_pi16 INP INN OUTP OUTN GSER GSH VSS
* the series switch bypasses the series arm and a shunt arm runs across the halves at each end
* every ratio-setting resistor is built from one 25.6 ohm rppd unit (w=7.8u l=0.5u)

* series switches, 72 um (14 ohm)
* Their Coff, about 24 fF with wiring, is 204 ohm at 32 GHz across a 103 ohm arm. The attenuation state leans on
* the MIMs across the shunt arms, which balance that leakage in amplitude and phase.
xm1p INP gp OUTP VSS sg13_lv_nmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u
xm1n INN gn OUTN VSS sg13_lv_nmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u
* gate resistors, 10 kohm so that the gates float at RF
xrgp GSER gp VSS rppd w=0.5u l=19u
xrgn GSER gn VSS rppd w=0.5u l=19u

* series arms, 4 units in series (103 ohm)
xr1p1 INP sp1 VSS rppd w=7.8u l=0.5u
xr1p2 sp1 sp2 VSS rppd w=7.8u l=0.5u
xr1p3 sp2 sp3 VSS rppd w=7.8u l=0.5u
xr1p4 sp3 OUTP VSS rppd w=7.8u l=0.5u
xr1n1 INN sn1 VSS rppd w=7.8u l=0.5u
xr1n2 sn1 sn2 VSS rppd w=7.8u l=0.5u
xr1n3 sn2 sn3 VSS rppd w=7.8u l=0.5u
xr1n4 sn3 OUTN VSS rppd w=7.8u l=0.5u

* shunt arms, 1 unit a side (26 ohm) with 23 ohm of switch across the halves
xr2p1 INP ap VSS rppd w=7.8u l=0.5u
xr2n1 INN an VSS rppd w=7.8u l=0.5u
xm2 ap gsa an VSS sg13_lv_nmos w=43.7u l=0.13u ng=22 as=8.899p ad=8.303p ps=56.63u pd=52.06u
xrga GSH gsa VSS rppd w=0.5u l=19u
xr3p1 OUTP bp VSS rppd w=7.8u l=0.5u
xr3n1 OUTN bn VSS rppd w=7.8u l=0.5u
xm3 bp gsb bn VSS sg13_lv_nmos w=43.7u l=0.13u ng=22 as=8.899p ad=8.303p ps=56.63u pd=52.06u
xrgb GSH gsb VSS rppd w=0.5u l=19u

* phase compensation, 258 fF across each shunt resistor
* the kit's RF MIM, its plate in the RF model's 7 to 75 um; the widest feed the plate takes (w - 1.2 um),
* for the least feed inductance and resistance
xc1p INP ap VSS cap_rfcmim w=13.11u l=13.11u wfeed=11.91u
xc1n INN an VSS cap_rfcmim w=13.11u l=13.11u wfeed=11.91u
xc2p OUTP bp VSS cap_rfcmim w=13.11u l=13.11u wfeed=11.91u
xc2n OUTN bn VSS cap_rfcmim w=13.11u l=13.11u wfeed=11.91u

* dc hold, 10 kohm
xrhp INP VSS VSS rppd w=0.5u l=19u
xrhn INN VSS VSS rppd w=0.5u l=19u

.ends att_pi16
