* Pin capacitance: an ideal source ramps the pin up and down, other pins are tied to the rails
* Each edge is measured over the full swing and up to the output delay threshold
*@ source
V${tag} ${node} 0 pwl(0 0 ${t1} 0 '${t1}+${ramp}' '${vdd}*pinon' ${t2} '${vdd}*pinon' '${t2}+${ramp}' 0)
X${name} ${ports} ${cell}
*@ measure
meas tran qr${tag} integ i(V${tag}) from=${t1} to=${t2}
meas tran qf${tag} integ i(V${tag}) from=${t2} to=${tend}
meas tran qhr${tag} integ i(V${tag}) from=${t1} to=${t1half}
meas tran qhf${tag} integ i(V${tag}) from=${t2} to=${t2half}
let cr${tag} = -qr${tag}/${vdd}
let cf${tag} = qf${tag}/${vdd}
let hr${tag} = -qhr${tag}/${vrise}
let hf${tag} = qhf${tag}/${vfall}
echo "IMZED capstate ${pin} ${state} $$&cr${tag} $$&cf${tag} $$&hr${tag} $$&hf${tag}"
