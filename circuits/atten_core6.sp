.subckt atten_core6 A0P A0N B0P B0N A1P A1N B1P B1N A2P A2N B2P B2N A3P A3N B3P B3N A4P A4N B4P B4N A5P A5N B5P B5N
+ ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 RAIL VSS
* cells in signal order 0.5, 4, 8, 16, 2 and 1 dB; cell k runs from AkP/AkN to BkP/BkN
* the series inductors that join the cells are outside the core

x0 A0P A0N B0P B0N gser0 gsh0 VSS att_bt05
xd0 ATT0 gser0 gsh0 RAIL VSS att_drv

x1 A1P A1N B1P B1N gser3 gsh3 VSS att_bt4
xd3 ATT3 gser3 gsh3 RAIL VSS att_drv

x2 A2P A2N B2P B2N gser4 gsh4 VSS att_pi8
xd4 ATT4 gser4 gsh4 RAIL VSS att_drv

x3 A3P A3N B3P B3N gser5 gsh5 VSS att_pi16
xd5 ATT5 gser5 gsh5 RAIL VSS att_drv

x4 A4P A4N B4P B4N gser2 gsh2 VSS att_bt2
xd2 ATT2 gser2 gsh2 RAIL VSS att_drv

x5 A5P A5N B5P B5N gser1 gsh1 VSS att_bt1
xd1 ATT1 gser1 gsh1 RAIL VSS att_drv
.ends atten_core6
