* one switch driver: lv inverter on RAIL, 10 kohm gate resistor, switch gate of about 300 fF
.subckt drv_load IN RAIL VSS
xmp OUT IN RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrg OUT GATE VSS rppd w=0.5u l=19u b=0
xsw VSS GATE VSS VSS sg13_lv_nmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
.ends drv_load

* inputs through 1 kohm, five from ATT and five from VSS
.subckt rail_load ATT RAIL VSS
ratt0 ATT in0 1k
ratt1 ATT in1 1k
ratt2 ATT in2 1k
ratt3 ATT in3 1k
ratt4 ATT in4 1k
ratt5 VSS in5 1k
ratt6 VSS in6 1k
ratt7 VSS in7 1k
ratt8 VSS in8 1k
ratt9 VSS in9 1k
xload0 in0 RAIL VSS drv_load
xload1 in1 RAIL VSS drv_load
xload2 in2 RAIL VSS drv_load
xload3 in3 RAIL VSS drv_load
xload4 in4 RAIL VSS drv_load
xload5 in5 RAIL VSS drv_load
xload6 in6 RAIL VSS drv_load
xload7 in7 RAIL VSS drv_load
xload8 in8 RAIL VSS drv_load
xload9 in9 RAIL VSS drv_load
.ends rail_load
