Verta op-amp input pair: input offset on the op-amp's load
* tail current and input common mode as in the op-amp at 27 C
vdda vdda 0 {vdd}
itail vdda t dc 10u
vinn inn 0 dc 0.654
vdiff inp inn dc 0
xdut x1 x2 inn inp t 0 gen_pair

* the op-amp's NMOS mirror, free of mismatch, so that the offset is the pair's own
xm3 x1 x1 0 0 sg13_hv_nmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u mm_ok=0
xm4 x2 x1 0 0 sg13_hv_nmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u mm_ok=0

* X2 held where the second stage's gate holds it
vx2 x2 0 dc 0.733

.control
* the input that leaves no current for the second stage's gate
dc vdiff -30m 30m 0.1m
meas dc offset when i(vx2)=0
let input_offset_mv = offset * 1e3
print input_offset_mv
.endc
.end
