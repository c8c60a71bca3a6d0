.subckt gen_dac TRIM0 TRIM1 TRIM2 TRIM3 GP VG VDDA VDDD VSS

* fixed part, 66 units of 0.18 uA
xmf VG GP VDDA VDDA sg13_hv_pmos w=16u l=5.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* code units
* One unit moves RAIL by 19 mV, which spans 0.80 to 1.08 V at tt and 27 C. The crossings of MOS against passives
* then trim at codes 1 and 14, and code 15 stays below 1.2 V with fast MOS and slow HBT at 85 C.
xmu0 D0 GP VDDA VDDA sg13_hv_pmos w=0.6u l=14u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmu1 D1 GP VDDA VDDA sg13_hv_pmos w=0.6u l=14u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmu2 D2 GP VDDA VDDA sg13_hv_pmos w=0.6u l=14u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmu3 D3 GP VDDA VDDA sg13_hv_pmos w=0.6u l=14u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit switches, on with their gate low
xsw0 VG S0 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1 VG S1 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2 VG S2 D2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw3 VG S3 D3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifters
xls0 TRIM0 H0 S0 VDDA VDDD VSS gen_lvlshift
xls1 TRIM1 H1 S1 VDDA VDDD VSS gen_lvlshift
xls2 TRIM2 H2 S2 VDDA VDDD VSS gen_lvlshift
xls3 TRIM3 H3 S3 VDDA VDDD VSS gen_lvlshift

* load, fitted with R1 of the core
xrl VG VSS VSS rppd w=2u l=40.08u b=23

* wire load estimate
cwg VG VSS 10f
.ends gen_dac
