* stand-in top for the bench tests, with the ports of verta_top
.subckt verta_top RFIN_P RFIN_N RFOUT_P RFOUT_N ATT0 ATT1 ATT2 ATT3 ATT4 TRIM0 TRIM1 TRIM2 TRIM3 RAIL REP_F REP_S VDDA VDDD VSS
xcore RFIN_P RFIN_N RFOUT_P RFOUT_N ATT0 ATT1 ATT2 ATT3 ATT4 RAIL VSS atten_core
xgen TRIM0 TRIM1 TRIM2 TRIM3 RAIL VDDA VDDD VSS rail_gen
xrep REP_F REP_S RAIL VSS replica
.ends verta_top
