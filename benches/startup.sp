Verta rail generator: start-up from a 10 us supply ramp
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
tran 10n 100u 0 100n
meas tran rail_settled_v find v(rail) at=100u
set wr_singlescale
set wr_vecnames
wrdata rail_startup.txt v(rail) v(vdda)
.endc
.end
