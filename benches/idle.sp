Verta rail generator: supply current after start-up
.include ../circuits/rail_gen.sp

* one switch driver: lv inverter on RAIL, 10 kohm gate resistor, switch gate of about 300 fF
.subckt drv_load IN RAIL VSS
xmp OUT IN RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrg OUT GATE VSS rppd w=0.5u l=19u b=0
xsw VSS GATE VSS VSS sg13_lv_nmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
.ends drv_load

* supplies
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}

* nominal trim code 8 through 1 kohm
vtrim_hi trim_hi 0 pwl(0 0 10n {vddd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_hi trim3 1k

xgen trim0 trim1 trim2 trim3 rail vdda vddd 0 rail_gen

* ten switch drivers, half of them driving their gate to RAIL
vatt att_src 0 pwl(0 0 10n {vddd})
ratt0 att_src att0 1k
ratt1 att_src att1 1k
ratt2 att_src att2 1k
ratt3 att_src att3 1k
ratt4 att_src att4 1k
ratt5 0 att5 1k
ratt6 0 att6 1k
ratt7 0 att7 1k
ratt8 0 att8 1k
ratt9 0 att9 1k
xload0 att0 rail 0 drv_load
xload1 att1 rail 0 drv_load
xload2 att2 rail 0 drv_load
xload3 att3 rail 0 drv_load
xload4 att4 rail 0 drv_load
xload5 att5 rail 0 drv_load
xload6 att6 rail 0 drv_load
xload7 att7 rail 0 drv_load
xload8 att8 rail 0 drv_load
xload9 att9 rail 0 drv_load

.control
tran 10n 50u
meas tran rail_settled_v find v(rail) at=50u
meas tran vdda_current avg i(vdda) from=40u to=50u
let supply_current_ua = -vdda_current * 1e6

* a generator that never started must fail every row
if (rail_settled_v < 0.7) or (rail_settled_v > 1.2)
  let supply_current_ua = 10000
end
print supply_current_ua
.endc
.end
