* twin-margin hold, two D switches: ${cell} ${pin} ${sense}
.lib "${models}" ${process}
.temp ${temperature}
.option ${options}
${netlist}
vpwr vpwr 0 ${vdd}
vclk ${clock} 0 pwl(${clock_wave})
vdata ${pin} data_return pwl(${data_wave})
vreturn data_return 0 pwl(${return_wave})
${side}
xdut ${connections} ${cell}
cload ${output} 0 ${load}
.tran ${step} ${stop} 0 ${max_step}
.end
