* Disable current study: the disable arc's net with a 0 V source between Z and the loaded node, and the same cell with Z held at its driven level
*@ source
V${tag} ${node} 0 pwl(0 ${start} '${t1}' ${start} '${t1}+tr*${full}' ${end})
*@ load
X${name} ${ports} ${cell}
V${name}_sense ${name}_z ${out} 0
C${name} ${out} 0 '${index}-${pincap}'
R${name} ${out} ${rail} ${pull}
*@ held
X${name} ${ports} ${cell}
V${name}_sense ${name}_z ${out} 0
C${name} ${out} 0 ${hold}
R${name} ${out} ${rail} ${pull}
*@ measure
meas tran b${name} find v(${out}) at=${tbefore}
meas tran c${name} find i(v${name}_sense) at=${tbefore}
let t${name} = b${name} ${sign} ${move}
let a${name} = abs(i(v${name}_sense))
let k${name} = abs(c${name}) * ${share}
meas tran d${name} trig v(${node}) val=${vin} ${in_edge}=1 targ v(${out}) val=$$&t${name} ${out_edge}=1
meas tran q${name} trig v(${node}) val=${vin} ${in_edge}=1 targ a${name} val=$$&k${name} cross=1
meas tran r${name} trig v(${node}) val=${vin} ${in_edge}=1 targ a${name} val=$$&k${name} cross=last
*@ measure_held
meas tran b${name} find v(${out}) at=${tbefore}
meas tran c${name} find i(v${name}_sense) at=${tbefore}
let a${name} = abs(i(v${name}_sense))
let k${name} = abs(c${name}) * ${share}
meas tran q${name} trig v(${node}) val=${vin} ${in_edge}=1 targ a${name} val=$$&k${name} cross=1
meas tran r${name} trig v(${node}) val=${vin} ${in_edge}=1 targ a${name} val=$$&k${name} cross=last
meas tran n${name} min i(v${name}_sense) from=${tbefore}
meas tran x${name} max i(v${name}_sense) from=${tbefore}
