* Pin capacitance by a second method: a constant current charges the pin once a switch releases it from its start rail
* A second instance takes the ramp of characterisation up to the output delay threshold, timed on its own node
*@ source
X${tag} ${ports} ${cell}
I${tag} 0 ${node} dc ${current}
S${tag} ${node} ${start} ${tag}_hold 0 imzed_hold
V${tag}_hold ${tag}_hold 0 pwl(0 1 ${release} 1 '${release}+1p' 0)
X${tag}r ${ramp_ports} ${cell}
V${tag}r ${ramp_node} 0 pwl(0 ${level} ${release} ${level} '${release}+${ramp}' ${target})
*@ measure
meas tran t${tag} when v(${node})=${target} ${edge}=1
meas tran h${tag} when v(${ramp_node})=${threshold} ${edge}=1
meas tran q${tag} integ i(V${tag}r) from=${release} to=$$&h${tag}
let c${tag} = abs(${current})*(t${tag}-${release})/${vdd}
let d${tag} = abs(q${tag})/${swing}
echo "IMZED charge ${pin} ${edge} ${state} $$&c${tag} $$&d${tag}"
