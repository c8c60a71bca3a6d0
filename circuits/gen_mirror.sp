.subckt gen_mirror GP VG D0 D1 D2 D3 VDDA VSS

* one unit for the fixed part and the code units, each an instance of its own
* 3u/7.5u, 1.5 uA: this wide, its current follows the core's 10u/5u fingers over -45 to 85 C within 0.1 % of the
* earlier 16u/5.13u fixed part, where a 1u/22u unit flattened the rail by 0.3 mV/K; 22.5 um2 for 0.4 % sigma a unit

* fixed part, 66 units into VG
xmf_01 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_02 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_03 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_04 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_05 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_06 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_07 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_08 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_09 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_10 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_11 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_12 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_13 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_14 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_15 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_16 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_17 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_18 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_19 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_20 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_21 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_22 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_23 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_24 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_25 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_26 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_27 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_28 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_29 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_30 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_31 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_32 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_33 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_34 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_35 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_36 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_37 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_38 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_39 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_40 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_41 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_42 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_43 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_44 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_45 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_46 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_47 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_48 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_49 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_50 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_51 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_52 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_53 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_54 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_55 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_56 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_57 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_58 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_59 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_60 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_61 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_62 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_63 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_64 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_65 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmf_66 VG GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* code bit 0
xmu0_1 D0 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* code bit 1
xmu1_1 D1 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu1_2 D1 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* code bit 2
xmu2_1 D2 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu2_2 D2 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu2_3 D2 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu2_4 D2 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* code bit 3
xmu3_1 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_2 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_3 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_4 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_5 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_6 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_7 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu3_8 D3 GP VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ring of dummies, off, every terminal on VDDA
xmd_01 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_02 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_03 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_04 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_05 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_06 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_07 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_08 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_09 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_10 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_11 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_12 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_13 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_14 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_15 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_16 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_17 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_18 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_19 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_20 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_21 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_22 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_23 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_24 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_25 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_26 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_27 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_28 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_29 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_30 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_31 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_32 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_33 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_34 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_35 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_36 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_37 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_38 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_39 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd_40 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=7.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends gen_mirror
