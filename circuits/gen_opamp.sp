.subckt gen_opamp INP INN OUT NB VDDA VSS

* bias from a resistor, so the amplifier runs before the core does
* 3.8 uA at 3.3 V
xrb VDDA NB VSS rppd w=0.5u l=40u b=28
xmb1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 PB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 PB PB VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input stage
* tail 10 uA
xmt T PB VDDA VDDA sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* input pair, 20 fingers on INN against 24 on INP, interdigitated
xp X1 X2 INN INP T VSS gen_pair
xm3 X1 X1 VSS VSS sg13_hv_nmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm4 X2 X1 VSS VSS sg13_hv_nmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* output stage
* 40 uA, short and wide for 0.4 mS against the gate load on GP
xm6 OUT X2 VSS VSS sg13_hv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xm7 OUT PB VDDA VDDA sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* miller compensation, 2.9 pF and 13 kohm, whose zero sits near the output pole of the gate load on GP
xcc X2 Z cap_cmim w=44u l=44u
xrz Z OUT VSS rppd w=1u l=50u b=0

* wire load estimate
cwx X2 VSS 5f
cwo OUT VSS 10f
.ends gen_opamp
