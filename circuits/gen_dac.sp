.subckt gen_dac TRIM0 TRIM1 TRIM2 TRIM3 GP VG VDDA VDDD VSS

* mirror array: the fixed part and the code units
* One unit moves RAIL by 19 mV, which spans 0.80 to 1.08 V at tt and 27 C. The crossings of MOS against passives
* then trim at codes 1 and 14, and code 15 stays below 1.2 V with fast MOS and slow HBT at 85 C.
xmir GP VG D0 D1 D2 D3 VDDA VSS gen_mirror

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

* load, fitted with R1 of the core: 15.5 kohm for a unit current 8.5 times the earlier code unit's
xrl VG VSS VSS rppd w=2u l=38.18u b=2

* wire load estimate
cwg VG VSS 10f
.ends gen_dac
