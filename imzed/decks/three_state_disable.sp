* Three-state disable arc: the enabled output is driven to a rail, a pull resistor to the other rail takes it once the enable ramps off
*@ source
V${tag} ${node} 0 pwl(0 ${start} '${t1}' ${start} '${t1}+tr*${full}' ${end})
*@ load
X${name} ${ports} ${cell}
C${name} ${out} 0 '${index}-${pincap}'
R${name} ${out} ${rail} ${pull}
*@ measure
meas tran b${name} find v(${out}) at=${tbefore}
let t${name} = b${name} ${sign} ${move}
meas tran d${name} trig v(${node}) val=${vin} ${in_edge}=1 targ v(${out}) val=$$&t${name} ${out_edge}=1
