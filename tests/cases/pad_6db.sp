* matched differential 6.02 dB pad for the reduction test, shunt arms across the halves
r1p rfin_p midp 16.6667
r2p midp rfout_p 16.6667
r1n rfin_n midn 16.6667
r2n midn rfout_n 16.6667
rshunt midp midn 133.333
vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
.control
set wr_vecnames
set wr_singlescale
sp lin 15 25G 32G
wrdata pad.data s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
