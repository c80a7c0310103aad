* legwin model: two tones 20 MHz apart
.include ${card}
nlna rfin rfout legwin_fit

* each tone at tone_dbm available from 50 ohm
vlow source middle dc 0 sin(0 ${amplitude} ${low})
vhigh middle 0 dc 0 sin(0 ${amplitude} ${high})
rsource source rfin 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.control
set wr_singlescale
set wr_vecnames
option noinit
tran 5p 150n 0 5p
linearize v(rfout) v(source)
let v_out = v(rfout)
let v_source = v(source)
wrdata twotone.dat v_out v_source
.endc
.end
