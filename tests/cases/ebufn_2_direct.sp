* ebufn_2 direct check at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "sky130_fd_sc_hd__ebufn_2.spice"
.temp 25
.option noinit

* Subcircuit ports: A TE_B VGND VNB VPB VPWR Z
Vsupply vdd 0 1.8
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Ramp inputs at 0.0531329 ns 20-80%, so the full swing takes 0.0531329 / 0.6 = 0.0885548 ns
Va a 0 pwl(0 0 0.2n 0 0.2885548n 1.8 2.2n 1.8 2.2885548n 0)
Vteb teb 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0)

* Release the held outputs 100 ps before the enable edge
Vhold hold 0 pwl(0 1 0.1n 1 0.101n 0)

* Load A->Z rise, index less rise_capacitance 0.00522277 pF
* 0.0053 - 0.00522277 = 0.00007723 pF
* 0.0106732 - 0.00522277 = 0.00545043 pF
Xar1 a 0 0 0 vdd vdd zar1 sky130_fd_sc_hd__ebufn_2
Car1 zar1 0 0.07723f
Xar2 a 0 0 0 vdd vdd zar2 sky130_fd_sc_hd__ebufn_2
Car2 zar2 0 5.45043f

* Load A->Z fall, index less fall_capacitance 0.00476646 pF
* 0.0053 - 0.00476646 = 0.00053354 pF
* 0.0106732 - 0.00476646 = 0.00590674 pF
Xaf1 a 0 0 0 vdd vdd zaf1 sky130_fd_sc_hd__ebufn_2
Caf1 zaf1 0 0.53354f
Xaf2 a 0 0 0 vdd vdd zaf2 sky130_fd_sc_hd__ebufn_2
Caf2 zaf2 0 5.90674f

* Load A->Z with the full index as external capacitor (wrong convention)
Xwr1 a 0 0 0 vdd vdd zwr1 sky130_fd_sc_hd__ebufn_2
Cwr1 zwr1 0 5.3f
Xwr2 a 0 0 0 vdd vdd zwr2 sky130_fd_sc_hd__ebufn_2
Cwr2 zwr2 0 10.6732f
Xwf1 a 0 0 0 vdd vdd zwf1 sky130_fd_sc_hd__ebufn_2
Cwf1 zwf1 0 5.3f
Xwf2 a 0 0 0 vdd vdd zwf2 sky130_fd_sc_hd__ebufn_2
Cwf2 zwf2 0 10.6732f

* Enable Z rising with A high, Z held low until release
Xer1 vdd teb 0 0 vdd vdd zer1 sky130_fd_sc_hd__ebufn_2
Cer1 zer1 0 0.07723f
Ser1 zer1 0 hold 0 hold_switch
Xer2 vdd teb 0 0 vdd vdd zer2 sky130_fd_sc_hd__ebufn_2
Cer2 zer2 0 5.45043f
Ser2 zer2 0 hold 0 hold_switch

* Enable Z falling with A low, Z held high until release
Xef1 0 teb 0 0 vdd vdd zef1 sky130_fd_sc_hd__ebufn_2
Cef1 zef1 0 0.53354f
Sef1 zef1 vdd hold 0 hold_switch
Xef2 0 teb 0 0 vdd vdd zef2 sky130_fd_sc_hd__ebufn_2
Cef2 zef2 0 5.90674f
Sef2 zef2 vdd hold 0 hold_switch

.tran 1p 4n

* Measure delay at 50% and slew from 20% to 80%
.meas tran d_ar1 trig v(a) val=0.9 rise=1 targ v(zar1) val=0.9 rise=1
.meas tran s_ar1 trig v(zar1) val=0.36 rise=1 targ v(zar1) val=1.44 rise=1
.meas tran d_ar2 trig v(a) val=0.9 rise=1 targ v(zar2) val=0.9 rise=1
.meas tran s_ar2 trig v(zar2) val=0.36 rise=1 targ v(zar2) val=1.44 rise=1
.meas tran d_af1 trig v(a) val=0.9 fall=1 targ v(zaf1) val=0.9 fall=1
.meas tran s_af1 trig v(zaf1) val=1.44 fall=1 targ v(zaf1) val=0.36 fall=1
.meas tran d_af2 trig v(a) val=0.9 fall=1 targ v(zaf2) val=0.9 fall=1
.meas tran s_af2 trig v(zaf2) val=1.44 fall=1 targ v(zaf2) val=0.36 fall=1
.meas tran d_wr1 trig v(a) val=0.9 rise=1 targ v(zwr1) val=0.9 rise=1
.meas tran s_wr1 trig v(zwr1) val=0.36 rise=1 targ v(zwr1) val=1.44 rise=1
.meas tran d_wr2 trig v(a) val=0.9 rise=1 targ v(zwr2) val=0.9 rise=1
.meas tran s_wr2 trig v(zwr2) val=0.36 rise=1 targ v(zwr2) val=1.44 rise=1
.meas tran d_wf1 trig v(a) val=0.9 fall=1 targ v(zwf1) val=0.9 fall=1
.meas tran s_wf1 trig v(zwf1) val=1.44 fall=1 targ v(zwf1) val=0.36 fall=1
.meas tran d_wf2 trig v(a) val=0.9 fall=1 targ v(zwf2) val=0.9 fall=1
.meas tran s_wf2 trig v(zwf2) val=1.44 fall=1 targ v(zwf2) val=0.36 fall=1
.meas tran d_er1 trig v(teb) val=0.9 fall=1 targ v(zer1) val=0.9 rise=1
.meas tran s_er1 trig v(zer1) val=0.36 rise=1 targ v(zer1) val=1.44 rise=1
.meas tran d_er2 trig v(teb) val=0.9 fall=1 targ v(zer2) val=0.9 rise=1
.meas tran s_er2 trig v(zer2) val=0.36 rise=1 targ v(zer2) val=1.44 rise=1
.meas tran d_ef1 trig v(teb) val=0.9 fall=1 targ v(zef1) val=0.9 fall=1
.meas tran s_ef1 trig v(zef1) val=1.44 fall=1 targ v(zef1) val=0.36 fall=1
.meas tran d_ef2 trig v(teb) val=0.9 fall=1 targ v(zef2) val=0.9 fall=1
.meas tran s_ef2 trig v(zef2) val=1.44 fall=1 targ v(zef2) val=0.36 fall=1

.end
