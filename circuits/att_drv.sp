.subckt att_drv ATT GSER GSH RAIL VSS
* the inputs swing to VDDD, above RAIL, and need no level shifter because RAIL stays at or below 1.2 V
* the loads are 10 kohm gate resistors, so minimum-size devices are enough

* series gate, low when ATT is high
xmp1 GSER ATT RAIL RAIL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 GSER ATT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* shunt gate, high when ATT is high
xmp2 GSH GSER RAIL RAIL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 GSH GSER VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends att_drv
