Verta rail generator: supply current after start-up
.include ../circuits/gen_banba.sp
.include ../circuits/gen_opamp.sp
.include ../circuits/gen_dac.sp
.include ../circuits/rail_gen.sp
.include rail_load.sp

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
xload att_src rail 0 rail_load

.control
* The step is capped at 100 ns, not at the 10 ns print step: the error control then resolves the edges, and
* the figures agree to 0.1 mV at under half the CPU.
tran 10n 50u 0 100n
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
