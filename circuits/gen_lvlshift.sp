.subckt gen_lvlshift IN OUT OUTB VDDA VDDD VSS

* input inverter on the logic supply
xmn0 INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 INB IN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-downs
* wide enough to flip the latch with 1.08 V on the gate at -45 C
xmn1 OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 OUT INB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled loads, weak
xmp1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimate
cwo OUT VSS 2f
cwb OUTB VSS 2f
.ends gen_lvlshift
