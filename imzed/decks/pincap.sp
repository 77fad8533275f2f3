* Pin capacitance: an ideal source ramps the pin up and down, other pins are tied to the rails
*@ source
V${tag} ${node} 0 pwl(0 0 ${t1} 0 '${t1}+${ramp}' '${vdd}*pinon' ${t2} '${vdd}*pinon' '${t2}+${ramp}' 0)
X${name} ${ports} ${cell}
*@ measure
meas tran qr${tag} integ i(V${tag}) from=${t1} to=${t2}
meas tran qf${tag} integ i(V${tag}) from=${t2} to=${tend}
let cr${tag} = -qr${tag}/${vdd}
let cf${tag} = qf${tag}/${vdd}
echo "IMZED capstate ${pin} ${state} $$&cr${tag} $$&cf${tag}"
