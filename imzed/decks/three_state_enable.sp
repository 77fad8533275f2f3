* Three-state enable arc: the output is held at the other rail by a switch that opens 100 ps before the enable edge
*@ source
V${tag} ${node} 0 pwl(0 ${start} '${t1}' ${start} '${t1}+tr*${full}' ${end})
Vhold_${tag} hold_${tag} 0 pwl(0 1 '${t1}-100p' 1 '${t1}-99p' 0)
*@ load
X${name} ${ports} ${cell}
C${name} ${out} 0 '${index}-${pincap}'
S${name} ${out} ${rail} hold_${tag} 0 imzed_hold
*@ measure
meas tran d${name} trig v(${node}) val=${vin} ${in_edge}=1 targ v(${out}) val=${vout} ${out_edge}=1
meas tran s${name} trig v(${out}) val=${vfrom} ${out_edge}=1 targ v(${out}) val=${vto} ${out_edge}=1
meas tran b${name} find v(${out}) at=${tbefore}
meas tran a${name} find v(${out}) at=${tafter}
