* ebufn_2 disable check at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "sky130_fd_sc_hd__ebufn_2.spice"
.temp 25

* Subcircuit ports: A TE_B VGND VNB VPB VPWR Z
Vsupply vdd 0 1.8

* Ramp TE_B at 0.0531329 ns 20-80%, so the full swing takes 0.0531329 / 0.6 = 0.0885548 ns
Vteb teb 0 pwl(0 0 0.2n 0 0.2885548n 1.8)

* Load 1 to Z, index less fall_capacitance 0.00476646 pF, 50000 ohm pull-down
* 0.0106732 - 0.00476646 = 0.00590674 pF
Xfall vdd teb 0 0 vdd vdd zfall sky130_fd_sc_hd__ebufn_2
Cfall zfall 0 5.90674f
Rfall zfall 0 50000

* Load 0 to Z, index less rise_capacitance 0.00522277 pF, 50000 ohm pull-up
* 0.0106732 - 0.00522277 = 0.00545043 pF
Xrise 0 teb 0 0 vdd vdd zrise sky130_fd_sc_hd__ebufn_2
Crise zrise 0 5.45043f
Rrise zrise vdd 50000

.control
tran 1p 2n

* Measure from TE_B at 50% to Z moving 0.18 V off its level at the edge start
meas tran b_fall find v(zfall) at=0.2n
let target_fall = b_fall - 0.18
meas tran d_fall trig v(teb) val=0.9 rise=1 targ v(zfall) val=$&target_fall fall=1
meas tran b_rise find v(zrise) at=0.2n
let target_rise = b_rise + 0.18
meas tran d_rise trig v(teb) val=0.9 rise=1 targ v(zrise) val=$&target_rise rise=1

* Report the transient time
rusage trantime
.endc

.end
