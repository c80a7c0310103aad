* legwin model: s-parameters, 0.1 to 15 GHz
.include ${card}
nlna rfin rfout legwin_fit

* 50 ohm ports behind 100 fF pads, as the sparam bench
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad1 rfin 0 100f
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cpad2 rfout 0 100f

.control
set wr_singlescale
set wr_vecnames
option noinit
sp lin ${points} ${start} ${stop}
wrdata model_sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
