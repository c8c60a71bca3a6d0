.subckt gen_banba GP A B VDDA VSS

* current sources
* W/L 8 at 30 uA, 0.5 V overdrive, to keep the gate area on GP small
xmpa A GP VDDA VDDA sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmpb B GP VDDA VDDA sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* vbe/r1 legs
* fitted with the DAC load for 0.95 V and +0.30 mV/K at code 8
xr1a A VSS VSS rppd w=2u l=40.32u b=5
xr1b B VSS VSS rppd w=2u l=40.32u b=5

* ptat leg
xr0 B C2 VSS rppd w=2u l=50u b=0

* npn13G2 pair, 16 units against 128 in one common-centroid array
xq A C2 DUM VSS gen_npn

* the array's ring of dummies at about the C2 units' current density, 3.8 uA for 52 units
xmpd DUM GP VDDA VDDA sg13_hv_pmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire load estimate
cwa A VSS 5f
cwb B VSS 5f
cwc C2 VSS 10f
.ends gen_banba
