* Path playback additions to a deck of write_path_spice
*@ head
.temp ${temp}
.option noinit
*@ supply
Vplay_vdd play_vdd 0 ${vdd}
*@ driver_off
X${name} ${nodes} ${cell}
*@ gate
X${name} ${nodes} ${cell}
*@ source
V${name} ${node} 0 ${value}
*@ hold
.model play_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vplay_hold play_hold 0 pwl(0 1 ${open} 1 ${opened} 0)
Splay_hold ${bus} ${rail} play_hold 0 play_hold
*@ load
C${name} ${node} 0 ${value}
*@ control
.control
${runs}
.endc
*@ run
echo IMZED segment ${label}
tran ${step} ${stop}
meas tran delay ${trigger} targ v(${output}) val=${threshold} ${output_edge}=1
${bus_measures}
*@ alter
alter V${name} dc = ${value}
*@ bus_measures
meas tran stage1 ${trigger} targ v(${bus}) val=${threshold} ${bus_edge}=1
meas tran stage2 trig v(${bus}) val=${threshold} ${bus_edge}=1 targ v(${output}) val=${threshold} ${output_edge}=1
meas tran before find v(${bus}) at=${start}
