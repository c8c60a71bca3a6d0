* stand-in 6-bit attenuator core for the bench tests, the pads of the 5-bit stand-in and a 16 dB one
* the switches are conductances set by the control voltage, because the sw model stays off in an ac analysis
.subckt standin_pad IN OUT CTL VSS db = 1
.param k = {exp(db * 0.1151292546497023)}
.param series = {50 * (k - 1) / (k + 1)}
.param shunt = {100 * k / (k * k - 1)}
r1 IN MID {series}
r2 MID OUT {series}
r3 MID ARM {shunt}
bbypass IN OUT i = v(IN, OUT) * (1e4 * u(0.6 - v(CTL, VSS)) + 1e-12)
barm ARM VSS i = v(ARM, VSS) * (1e4 * u(v(CTL, VSS) - 0.6) + 1e-12)
.ends standin_pad

.subckt atten_core6 INP INN OUTP OUTN ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 RAIL VSS
xp0 INP P1 ATT0 VSS standin_pad db = 0.5
xp5 P1 P5 ATT5 VSS standin_pad db = 16
xp4 P5 P2 ATT4 VSS standin_pad db = 8
xp3 P2 P3 ATT3 VSS standin_pad db = 4
xp2 P3 P4 ATT2 VSS standin_pad db = 2
xp1 P4 OUTP ATT1 VSS standin_pad db = 1
xn0 INN N1 ATT0 VSS standin_pad db = 0.5
xn5 N1 N5 ATT5 VSS standin_pad db = 16
xn4 N5 N2 ATT4 VSS standin_pad db = 8
xn3 N2 N3 ATT3 VSS standin_pad db = 4
xn2 N3 N4 ATT2 VSS standin_pad db = 2
xn1 N4 OUTN ATT1 VSS standin_pad db = 1
rrail RAIL VSS 10k
.ends atten_core6
