* two levels of the project's own subcircuits around kit devices
.subckt inner A B VSS
xm A g VSS VSS sg13_lv_nmos w=1u l=0.13u
r1 g B 1k
c1 mid VSS 1f
rmid B mid 10
.ends inner
.subckt outer IN OUT VDD VSS
xa IN n1 VSS inner
xb n1 OUT VSS inner
xr n1 VDD VSS rppd w=0.5u
+ l=10u
.ends
.subckt top P Q VDD 0
xo P Q VDD 0 outer
xo2 Q n9 VDD 0 outer
.ends top
