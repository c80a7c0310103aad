.subckt trim_bank bank trim2 trim1 trim0 en_b vdd vss

* fixed part
* 0.5 pF, so that code 4 gives 0.72 pF with the three off units
Xfixed bank vss cap_cmim w=18.2u l=18.2u

* pull-up supply, open in sleep
* an on switch draws 24 uA through its pull-up at any en; 4 um drops about 40 mV at code 7
Xpullup_switch top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* bit 0
* 46 fF, 6.4% of c2 at code 4
Xunit0 bank drain0 cap_cmim w=5.5u l=5.5u
* 26 um gives a unit q of 39 at 3.5 GHz (26 at slow_hot) for 19 fF off, so one code is 4.8% of c2
Xswitch0 drain0 trim0 vss vss sg13_lv_nmos w=26u l=0.13u ng=10 rfmode=1
* 50 kohm reverse-biases the off drain and draws 24 uA when on
Xpullup0 top drain0 vss rppd w=0.5u l=98u b=0
* The trim pin is decoupled here because, behind the 1 kohm drive, the gate of
* an off switch makes its cgd lossy at 3.5 GHz and fills the notch by 0.3 dB.
Xdecouple0 trim0 vss cap_cmim w=10u l=10u

* bit 1
* twice bit 0 in units, width and decoupling
Xunit1a bank drain1 cap_cmim w=5.5u l=5.5u
Xunit1b bank drain1 cap_cmim w=5.5u l=5.5u
Xswitch1 drain1 trim1 vss vss sg13_lv_nmos w=52u l=0.13u ng=20 rfmode=1
Xpullup1 top drain1 vss rppd w=0.5u l=98u b=0
Xdecouple1 trim1 vss cap_cmim w=10u l=20u

* bit 2
* four times bit 0 in units, width and decoupling
Xunit2a bank drain2 cap_cmim w=5.5u l=5.5u
Xunit2b bank drain2 cap_cmim w=5.5u l=5.5u
Xunit2c bank drain2 cap_cmim w=5.5u l=5.5u
Xunit2d bank drain2 cap_cmim w=5.5u l=5.5u
Xswitch2 drain2 trim2 vss vss sg13_lv_nmos w=104u l=0.13u ng=40 rfmode=1
Xpullup2 top drain2 vss rppd w=0.5u l=98u b=0
Xdecouple2 trim2 vss cap_cmim w=20u l=20u

.ends trim_bank
