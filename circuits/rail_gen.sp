.subckt rail_gen TRIM0 TRIM1 TRIM2 TRIM3 RAIL VDDA VDDD VSS
xcore GP VA VB VDDA VSS gen_banba
xamp VB VA GP NBIAS VDDA VSS gen_opamp
xstart GP NBIAS VA VDDA VSS gen_startup
xdac TRIM0 TRIM1 TRIM2 TRIM3 GP VG VDDA VDDD VSS gen_dac
xfol VG GP RAIL VDDA VSS gen_follower
.ends rail_gen
