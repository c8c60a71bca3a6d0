.subckt gen_follower VG GP RAIL VDDA VSS

* follower
* weak inversion at 3 uA; its V_GS, body effect included, falls with temperature and is part of the line
xmf VDDA VG RAIL VSS sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* 3 uA sink copied from the core current
xmp ND GP VDDA VDDA sg13_hv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd ND ND VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms RAIL ND VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* decoupling, 9.6 pF
xc1 RAIL VSS cap_cmim w=40u l=40u
xc2 RAIL VSS cap_cmim w=40u l=40u
xc3 RAIL VSS cap_cmim w=40u l=40u
xc4 RAIL VSS cap_cmim w=40u l=40u

* wire load estimate
cwr RAIL VSS 20f
.ends gen_follower
