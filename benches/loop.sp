Verta rail generator: loop gain of the Banba amplifier, broken at its output
.include ../circuits/gen_banba.sp
.include ../circuits/gen_opamp.sp
.include ../circuits/gen_dac.sp
.include rail_load.sp

* supplies, with their final value for the operating point of the ac analyses
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}

* nominal trim code 8 through 1 kohm
vtrim_hi trim_hi 0 dc {vddd} pwl(0 0 10n {vddd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim_hi trim3 1k

* the generator as in rail_gen, with the loop opened between the amplifier output and GP
xcore gp va vb vdda 0 gen_banba
xamp vb va amp_out nbias vdda 0 gen_opamp
vinject gp amp_out dc 0 ac 0
iinject 0 gp dc 0 ac 0
xstart gp nbias va vdda 0 gen_startup
xdac trim0 trim1 trim2 trim3 gp vg vdda vddd 0 gen_dac
xfol vg gp rail vdda 0 gen_follower

* ten switch drivers, half of them driving their gate to RAIL
vatt att_src 0 dc {vddd} pwl(0 0 10n {vddd})
xload att_src rail 0 rail_load

.control
* The step is capped at 100 ns, not at the 10 ns print step: the error control then resolves the edges, and
* the figures agree to 0.1 mV at under half the CPU.
tran 10n 30u 0 100n
meas tran rail_settled_v find v(rail) at=30u
set tran_plot = $curplot

* operating point for the ac analyses, checked below against the state that the transient reached.
* Newton seldom converges on this circuit, and ngspice's fallback then ramps each source from its value at
* time 0, so the ramps are made flat first.
let vdda_end = v(vdda)[length(v(vdda)) - 1]
let logic_end = v(trim_hi)[length(v(trim_hi)) - 1]
alter @vdda[pwl] = [ 0 $&vdda_end 1 $&vdda_end ]
alter @vtrim_hi[pwl] = [ 0 $&logic_end 1 $&logic_end ]
alter @vatt[pwl] = [ 0 $&logic_end 1 $&logic_end ]
op
let rail_op_v = v(rail)
print rail_op_v
set op_plot = $curplot

* loop gain by double injection: a series voltage, then a shunt current, at the same point
alter @vinject[acmag] = 1
ac dec 20 10 1g
let v_out = v(amp_out)
let v_gp = v(gp)
set voltage_plot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
let t_voltage = -{$voltage_plot}.v_out / {$voltage_plot}.v_gp
let t_current = i(vinject) / (1 - i(vinject))
let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let loop_gain_db = gain_db[0]
print loop_gain_db
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg

* phase margin at the first unity-gain crossing
let phase_margin_deg = 0
if (gain_db[0] > 0) and (vecmin(gain_db) < 0)
  meas ac crossover_hz when gain_db=0 fall=1
  meas ac crossover_phase find phase_deg when gain_db=0 fall=1
  let phase_margin_deg = 180 + crossover_phase
end

* a generator that never started, or an ac point away from the running state, must fail
let rail_settled_v = {$tran_plot}.rail_settled_v
let rail_op_v = {$op_plot}.rail_op_v
if (rail_settled_v < 0.7) or (rail_settled_v > 1.2) or (abs(rail_op_v - rail_settled_v) > 0.01)
  let phase_margin_deg = 0
end
print phase_margin_deg
.endc
.end
