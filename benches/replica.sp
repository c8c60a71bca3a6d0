Verta replica: Ron over its reference at a 0.95 V gate, 27 C
* the trim's force: 1 V behind 1 kohm, about 0.91 mA
vforce force 0 dc 1
rforce force rep_f 1k
vrail rail 0 dc 0.95
xdut rep_f rep_s rail 0 replica

.control
* the trim runs at 27 C at every corner: a dc sweep of one point sets the circuit there
dc temp 27 27 1
let force_ma = (1 - v(rep_f))
let ron_ohm = v(rep_s) / (force_ma * 1e-3)
let reference_ohm = (v(rep_f) - v(rep_s)) / (force_ma * 1e-3)
let ron_over_reference = v(rep_s) / (v(rep_f) - v(rep_s))
print force_ma ron_ohm reference_ohm ron_over_reference
.endc
.end
