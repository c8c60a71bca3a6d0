* stand-in 6-bit top for the bench tests, with the ports of verta_top6
.subckt verta_top6 RFIN_P RFIN_N RFOUT_P RFOUT_N ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 TRIM0 TRIM1 TRIM2 TRIM3 RAIL REP_F REP_S
+ VDDA VDDD VSS
xcore RFIN_P RFIN_N RFOUT_P RFOUT_N ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 RAIL VSS atten_core6
xgen TRIM0 TRIM1 TRIM2 TRIM3 RAIL VDDA VDDD VSS rail_gen
xrep REP_F REP_S RAIL VSS replica
.ends verta_top6
