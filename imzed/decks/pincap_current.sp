* Pin capacitance by a second method: a constant current charges the pin once a switch releases it from its start rail
*@ source
X${tag} ${ports} ${cell}
I${tag} 0 ${node} dc ${current}
S${tag} ${node} ${start} ${tag}_hold 0 imzed_hold
V${tag}_hold ${tag}_hold 0 pwl(0 1 ${release} 1 '${release}+1p' 0)
*@ measure
meas tran t${tag} when v(${node})=${target} ${edge}=1
let c${tag} = abs(${current})*(t${tag}-${release})/${vdd}
echo "IMZED charge ${pin} ${edge} $$&c${tag}"
