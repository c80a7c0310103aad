* ngspice output layout cases for the table reader
* `make cases` runs this deck and keeps the first rows of each file
v1 in 0 dc 0 ac 1 portnum 1 z0 50
rseries in out 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50

vsource source 0 dc 0 ac 1 sin(0 1m 2.44g)
rsource source half 50
rload half 0 50

.control
set wr_singlescale
set wr_vecnames
option noinit

sp lin 3 0.1g 0.12g
wrdata ngspice_sparam.dat s_1_1 s_2_1 s_1_2 s_2_2

noise v(half) vsource lin 10 2.4g 5.35g
setplot noise1
wrdata ngspice_noise.dat inoise_spectrum

tran 10p 20p 0 10p
let v_out = v(half)
let v_source = v(source)
wrdata ngspice_function.dat v_out v_source
.endc
.end
