Verta rail generator: settled RAIL at the 16 trim codes and the npn13G2 collectors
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

* trim code k from 17 us + 3 us * k, 10 ns edges through 1 kohm
vtrim0 trim0_src 0 pwl(0 0 20u 0 20.01u {vddd} 23u {vddd} 23.01u 0 26u 0 26.01u {vddd} 29u {vddd} 29.01u 0 32u 0 32.01u {vddd} 35u {vddd} 35.01u 0 38u 0 38.01u {vddd} 41u {vddd} 41.01u 0 44u 0 44.01u {vddd} 47u {vddd} 47.01u 0 50u 0 50.01u {vddd} 53u {vddd} 53.01u 0 56u 0 56.01u {vddd} 59u {vddd} 59.01u 0 62u 0 62.01u {vddd})
vtrim1 trim1_src 0 pwl(0 0 23u 0 23.01u {vddd} 29u {vddd} 29.01u 0 35u 0 35.01u {vddd} 41u {vddd} 41.01u 0 47u 0 47.01u {vddd} 53u {vddd} 53.01u 0 59u 0 59.01u {vddd})
vtrim2 trim2_src 0 pwl(0 0 29u 0 29.01u {vddd} 41u {vddd} 41.01u 0 53u 0 53.01u {vddd})
vtrim3 trim3_src 0 pwl(0 0 41u 0 41.01u {vddd})
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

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
tran 10n 65u

* settled RAIL at the end of each code
let codes = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at_time = 19.9e-6 + $code * 3e-6
  meas tran rail_code$code find v(rail) at=$&at_time
  let codes[$code] = rail_code$code
end

* collectors, over all codes
meas tran collector_q1 max v(xgen.va) from=17u to=65u
meas tran collector_q2 max v(xgen.xcore.c2) from=17u to=65u

let rail_settled_v = rail_code8
let rail_max_v = vecmax(codes)
let collector_max_v = collector_q1
if collector_q2 > collector_q1
  let collector_max_v = collector_q2
end

* a generator that never started must fail every row
let in_range = (codes ge 0.7) and (codes le 1.2)
if mean(in_range) = 0
  let rail_max_v = 10
  let collector_max_v = 10
end
print rail_settled_v rail_max_v collector_max_v
.endc
.end
