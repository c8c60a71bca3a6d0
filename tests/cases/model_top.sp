* a top with three inductor pairs around the two-cell core
.subckt verta_top RFIN_P RFIN_N RFOUT_P RFOUT_N ATT0 ATT1 RAIL VSS
xcore a0p a0n b0p b0n a1p a1n b1p b1n ATT0 ATT1 RAIL VSS atten_core
xl0p RFIN_P a0p ind_q15 l=100p
xl0n RFIN_N a0n ind_q15 l=100p
xl1p b0p a1p ind_q15 l=200p
xl1n a1n b0n ind_q15 l=200p
xl2p b1p RFOUT_P ind_q15 l=50p
xl2n b1n RFOUT_N ind_q15 l=50p
.ends verta_top
