* a two-cell core for the model's chain tests
.subckt atten_core A0P A0N B0P B0N A1P A1N B1P B1N ATT0 ATT1 RAIL VSS
x0 A0P A0N B0P B0N gser1 gsh1 VSS att_series
xd1 ATT1 gser1 gsh1 RAIL VSS att_drv
x1 A1P A1N B1P B1N gser0 gsh0 VSS att_through
xd0 ATT0 gser0 gsh0 RAIL VSS att_drv
.ends atten_core
