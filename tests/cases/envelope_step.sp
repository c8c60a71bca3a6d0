envelope known answer: a 28.5 GHz carrier that falls to a quarter with a 2 ns time constant from 1 ns
bsource source 0 v = 0.1 * (0.25 + 0.75 * exp(-max(time - 1n, 0) / 2n)) * sin(1.790707813e11 * time)
rsource source out 50
rload out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 1p 25n 0 3p
wrdata envelope_step.data v(out)
.endc
.end
