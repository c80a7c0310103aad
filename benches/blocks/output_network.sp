Legwin output network block bench
.include corner.lib
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/trim_bank.spice
.options method=gear reltol=1e-4

.param code=4
.param l1=1.72n l2=2.88n

* supply and trim code
Vdd vdd 0 {vdd}
Vtrim2 trim2src 0 {vdd*floor(code/4)}
Vtrim1 trim1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0src 0 {vdd*(code-2*floor(code/2))}
Rtrim2 trim2src trim2 1k
Rtrim1 trim1src trim1 1k
Rtrim0 trim0src trim0 1k

* stage 2 as a norton source
Istage 0 out2 dc 0 ac 1
Rstage out2 0 200
Cstage out2 0 150f
Vbias bias 0 0.6
Rbias bias out2 10k

* network
* The bottom plate of CCout is placed at rfout. Its estimate (10% of CCout)
* joins the pad and stage 2 capacitance in a second parallel resonance near
* 6 GHz, which lowers the 5.25 GHz loss. At out2 it would cost 0.4 dB at
* 2.44 GHz and 0.8 dB at 5.25 GHz.
XCCout out2 rfout cap_cmim w=63.2u l=63.2u
Cbottom rfout 0 0.6p
Cpad rfout 0 100f
Rload rfout 0 50
XL1 rfout 0 lumped_inductor l={l1} fq=2.44g
XL2 rfout bank lumped_inductor l={l2} fq=3.5g
Xbank bank trim2 trim1 trim0 0 vdd 0 trim_bank

* same source into the bare port
Ireference 0 reference dc 0 ac 1
Rreference reference 0 200
Creference reference 0 150f
Rreference_bias bias reference 10k
Creference_pad reference 0 100f
Rreference_load reference 0 50

* bank alone for its capacitance and q
Iprobe 0 probe dc 0 ac 1
* dc path only
Rprobe probe 0 1meg
Rprobe_trim2 trim2src probe_trim2 1k
Rprobe_trim1 trim1src probe_trim1 1k
Rprobe_trim0 trim0src probe_trim0 1k
Xprobe probe probe_trim2 probe_trim1 probe_trim0 0 vdd 0 trim_bank

.control
set failed = 0
set best_code = -1
set best_error = 1e99
echo "code f1_ghz f3_ghz f_high_ghz gain_2g44_dbohm gain_3g5_dbohm gain_5g25_dbohm loss_2g44_db loss_3g5_db loss_5g25_db notch_db c2_ff q_bank_3g5"

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 1301 1.5g 8g

  * figures
  let gain = vdb(rfout)
  let loss = vdb(reference) - vdb(rfout)
  let slope = deriv(gain)
  let admittance = 1/v(probe)
  let c2 = imag(admittance)/(2*pi*frequency)
  let q_bank = imag(admittance)/real(admittance)

  * on-state q of each unit, read across its own cap so that the cap value drops out
  let across0 = v(probe)/(v(probe) - v(xprobe.drain0))
  let across1 = v(probe)/(v(probe) - v(xprobe.drain1))
  let across2 = v(probe)/(v(probe) - v(xprobe.drain2))
  let unit_q0 = real(across0)/imag(across0)
  let unit_q1 = real(across1)/imag(across1)
  let unit_q2 = real(across2)/imag(across2)

  * a failed meas keeps the sentinel
  let f1 = 1e99
  let f3 = 1e99
  let f_high = 1e99
  let gain_2g44 = 1e99
  let gain_3g5 = 1e99
  let gain_5g25 = 1e99
  let loss_2g44 = 1e99
  let loss_3g5 = 1e99
  let loss_5g25 = 1e99
  let c2_3g5 = 1e99
  let q_3g5 = 1e99
  let unit_q0_3g5 = 1e99
  let unit_q1_3g5 = 1e99
  let unit_q2_3g5 = 1e99
  meas ac f1 when slope=0 fall=1 from=1.8g to=3.2g
  meas ac f3 when slope=0 rise=1 from=2.8g to=4.5g
  meas ac f_high when slope=0 fall=1 from=4.5g to=8g
  meas ac gain_2g44 find gain at=2.44g
  meas ac gain_3g5 find gain at=3.5g
  meas ac gain_5g25 find gain at=5.25g
  meas ac loss_2g44 find loss at=2.44g
  meas ac loss_3g5 find loss at=3.5g
  meas ac loss_5g25 find loss at=5.25g
  meas ac c2_3g5 find c2 at=3.5g
  meas ac q_3g5 find q_bank at=3.5g
  meas ac unit_q0_3g5 find unit_q0 at=3.5g
  meas ac unit_q1_3g5 find unit_q1 at=3.5g
  meas ac unit_q2_3g5 find unit_q2 at=3.5g
  let worst = abs(f1) + abs(f3) + abs(f_high) + abs(gain_2g44) + abs(gain_3g5) + abs(gain_5g25) + abs(loss_2g44) + abs(loss_3g5) + abs(loss_5g25) + abs(c2_3g5) + abs(q_3g5) + abs(unit_q0_3g5) + abs(unit_q1_3g5) + abs(unit_q2_3g5)
  if worst > 1e98
    echo "code $code: a measurement failed"
    set failed = 1
  end

  let notch = gain_2g44 - gain_3g5
  let f1_ghz = f1/1e9
  let f3_ghz = f3/1e9
  let f_high_ghz = f_high/1e9
  let c2_ff = c2_3g5*1e15
  echo "$code $&f1_ghz $&f3_ghz $&f_high_ghz $&gain_2g44 $&gain_3g5 $&gain_5g25 $&loss_2g44 $&loss_3g5 $&loss_5g25 $&notch $&c2_ff $&q_3g5"

  set c2_$code = "$&c2_3g5"
  if $code = 7
    set unit_q0 = "$&unit_q0_3g5"
    set unit_q1 = "$&unit_q1_3g5"
    set unit_q2 = "$&unit_q2_3g5"
  end

  * best placement of f1 and the notch
  let placement = abs(f1/2.44g - 1) + abs(f3/3.5g - 1)
  if placement < $best_error
    set best_error = "$&placement"
    set best_code = $code
  end
end

* bank range
let range_low = $c2_0/$c2_4
let range_high = $c2_7/$c2_4
echo "best_code = $best_code"
echo "bank_range_low = $&range_low"
echo "bank_range_high = $&range_high"
echo "unit_q_bit0 = $unit_q0"
echo "unit_q_bit1 = $unit_q1"
echo "unit_q_bit2 = $unit_q2"

if $failed > 0
  quit 1
end
quit 0
.endc

.end
