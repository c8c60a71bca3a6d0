Verta DAC mirror: each code bit against the fixed part, per unit
* the gate from a copy of the Banba core's current source at its 30 uA
vdda vdda 0 {vdd}
iref gp 0 dc 30u
xref gp gp vdda vdda sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* every drain where VG sits at code 8, as the switches that are on leave it
vvg vg 0 dc 1.73
vd0 d0 0 dc 1.73
vd1 d1 0 dc 1.73
vd2 d2 0 dc 1.73
vd3 d3 0 dc 1.73
xdut gp vg d0 d1 d2 d3 vdda 0 gen_mirror

.control
op
* 66 fixed units
let unit = i(vvg) / 66
let unit_na = unit * 1e9
let errors = vector(4)
let errors[0] = 100 * (i(vd0) / unit - 1)
let errors[1] = 100 * (i(vd1) / (2 * unit) - 1)
let errors[2] = 100 * (i(vd2) / (4 * unit) - 1)
let errors[3] = 100 * (i(vd3) / (8 * unit) - 1)
let bit0_error_pct = errors[0]
let bit3_error_pct = errors[3]
let ratio_error_pct = vecmax(abs(errors))
print unit_na bit0_error_pct bit3_error_pct ratio_error_pct
.endc
.end
