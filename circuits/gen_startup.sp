.subckt gen_startup GP NB INJ VDDA VSS

* sense: an eighth of a core branch against 1.5 uA from the amplifier bias
xms1 K GP VDDA VDDA sg13_hv_pmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms2 K NB VSS VSS sg13_hv_nmos w=0.75u l=4u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* injector into the vbe node, off once K rises to VDDA
* Hot, with both op-amp inputs near 0 V, the input tail sits too low for the second stage to pull GP down.
* The injector is sized to lift VA by a few hundred mV through R1 while VDDA is still below 2 V.
xms3 INJ K VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
cwk K VSS 5f
.ends gen_startup
