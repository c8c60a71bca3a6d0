.subckt verta_top RFIN_P RFIN_N RFOUT_P RFOUT_N ATT0 ATT1 ATT2 ATT3 ATT4 TRIM0 TRIM1 TRIM2 TRIM3
+ RAIL REP_F REP_S VDDA VDDD VSS

xcore a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n a4p a4n b4p b4n
+ ATT0 ATT1 ATT2 ATT3 ATT4 RAIL VSS atten_core

* series inductors, an artificial 50 ohm line with the shunt capacitance of the cells
xl0p RFIN_P a0p ind_q15 l=65p
xl0n RFIN_N a0n ind_q15 l=65p
xl1p b0p a1p ind_q15 l=198p
xl1n b0n a1n ind_q15 l=198p
xl2p b1p a2p ind_q15 l=115p
xl2n b1n a2n ind_q15 l=115p
xl3p b2p a3p ind_q15 l=140p
xl3n b2n a3n ind_q15 l=140p
xl4p b3p a4p ind_q15 l=179p
xl4n b3n a4n ind_q15 l=179p
xl5p b4p RFOUT_P ind_q15 l=21p
xl5n b4n RFOUT_N ind_q15 l=21p

xgen TRIM0 TRIM1 TRIM2 TRIM3 RAIL VDDA VDDD VSS rail_gen
xrep REP_F REP_S RAIL VSS replica
.ends verta_top
