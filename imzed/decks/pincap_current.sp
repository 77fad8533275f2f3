* Pin capacitance by a second method: a constant current charges the pin once a switch releases it from its start rail
* Each edge is timed to the far rail and to the output delay threshold
*@ source
X${tag} ${ports} ${cell}
I${tag} 0 ${node} dc ${current}
S${tag} ${node} ${start} ${tag}_hold 0 imzed_hold
V${tag}_hold ${tag}_hold 0 pwl(0 1 ${release} 1 '${release}+1p' 0)
*@ measure
meas tran t${tag} when v(${node})=${target} ${edge}=1
meas tran h${tag} when v(${node})=${threshold} ${edge}=1
let c${tag} = abs(${current})*(t${tag}-${release})/${vdd}
let d${tag} = abs(${current})*(h${tag}-${release})/${swing}
echo "IMZED charge ${pin} ${edge} ${state} $$&c${tag} $$&d${tag}"
