Verta npn13G2 pair: PTAT slope of the base-emitter difference at equal branch currents
* 10 uA into each side, as each branch of the Banba core carries at 27 C
ia 0 a dc 10u
ic2 0 c2 dc 10u
idum 0 dum dc 3.8u
xdut a c2 dum 0 gen_npn

.control
* pair at equal currents, the sweep stepping by 1 K from -45 C
dc temp -45 85 1
let tk = vector(length(v(a))) - 45 + 273.15
let dvbe = v(a) - v(c2)
meas dc dvbe_27 find dvbe at=27
set pair_plot = $curplot

* the A units alone at an eighth of the current: an ideal 1:8 ratio of the same devices
alter ia dc = 1.25u
dc temp -45 85 1
let dref = {$pair_plot}.v(a) - v(a)
let tk = {$pair_plot}.tk
let dvbe = {$pair_plot}.dvbe
let dvbe_27_mv = {$pair_plot}.dvbe_27 * 1e3

let tm = mean(tk)
let slope = mean((tk - tm) * (dvbe - mean(dvbe))) / mean((tk - tm) * (tk - tm))
let slope_ref = mean((tk - tm) * (dref - mean(dref))) / mean((tk - tm) * (tk - tm))
let ptat_slope_uv_k = slope * 1e6
let ideal_slope_uv_k = slope_ref * 1e6
let ptat_error_pct = 100 * (slope / slope_ref - 1)
* against k/q ln 8, which the kit's emission coefficient of 1.018 and its temperature coefficient move by about 7 %
let kq_error_pct = 100 * (slope / (8.617333e-5 * ln(8)) - 1)
print ptat_slope_uv_k ideal_slope_uv_k ptat_error_pct kq_error_pct dvbe_27_mv
.endc
.end
