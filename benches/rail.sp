Verta rail generator: settled RAIL at the 16 trim codes and the npn13G2 collectors
.include ../circuits/gen_banba.sp
.include ../circuits/gen_opamp.sp
.include ../circuits/gen_dac.sp
.include ../circuits/rail_gen.sp
.include rail_load.sp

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
xload att_src rail 0 rail_load

.control
* The step is capped at 100 ns, not at the 10 ns print step: the error control then resolves the edges, and
* the figures agree to 0.1 mV at under half the CPU.
tran 10n 65u 0 100n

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
