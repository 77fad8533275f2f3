* inv_1 point check at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "sky130_fd_sc_hd__inv_1.spice"
.temp 25
.option noinit

* Subcircuit ports: A VGND VNB VPB VPWR Y
Vsupply vdd 0 1.8

* Ramp A at 0.122474 ns 20-80%, so the full swing takes 0.122474 / 0.6 = 0.2041233 ns
Vrise arise 0 pwl(0 1.8 0.2n 1.8 0.4041233n 0)
Vfall afall 0 pwl(0 0 0.2n 0 0.4041233n 1.8)

* Load 0.00952062 pF on each output, the middle index of the kit's tt table
Xrise arise 0 0 vdd vdd yrise sky130_fd_sc_hd__inv_1
Crise yrise 0 9.52062f
Xfall afall 0 0 vdd vdd yfall sky130_fd_sc_hd__inv_1
Cfall yfall 0 9.52062f

.control
tran 1p 2n

* Measure from A at 50% to Y at 50%
meas tran d_rise trig v(arise) val=0.9 fall=1 targ v(yrise) val=0.9 rise=1
meas tran d_fall trig v(afall) val=0.9 rise=1 targ v(yfall) val=0.9 fall=1
.endc

.end
