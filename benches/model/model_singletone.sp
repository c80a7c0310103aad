* legwin model: stepped single tone
.include ${card}
nlna rfin rfout legwin_fit

* tone from 50 ohm, its open-circuit amplitude stepped by the envelope
venvelope envelope 0 pwl(${envelope})
bsource source 0 v = v(envelope) * sin(${omega} * time)
rsource source rfin 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.control
set wr_singlescale
set wr_vecnames
option noinit
tran ${step} ${stop} 0 ${step}
linearize v(rfout) v(rfin) v(source)
let v_out = v(rfout)
let v_in = v(rfin)
let v_source = v(source)
wrdata singletone.dat v_out v_in v_source
.endc
.end
