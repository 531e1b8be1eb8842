* twin-margin pin capacitance, charge over swing: ${cell} ${pin}
.lib "${models}" ${process}
.temp ${temperature}
.option ${options}
${netlist}
vpwr vpwr 0 ${vdd}
vpin ${pin} 0 pwl(${pin_wave})
${side}
xdut ${connections} ${cell}
cload ${output} 0 ${load}
.tran ${step} ${stop} 0 ${max_step}
.end
