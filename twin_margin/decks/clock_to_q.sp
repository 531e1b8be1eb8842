* twin-margin clock to output over two periods: ${cell} ${output}
.lib "${models}" ${process}
.temp ${temperature}
.option ${options}
${netlist}
vpwr vpwr 0 ${vdd}
vclk ${clock} 0 pwl(${clock_wave})
vdata ${pin} 0 pwl(${data_wave})
${side}
xdut ${connections} ${cell}
cload ${output} 0 ${load}
.tran ${step} ${stop} 0 ${max_step}
.end
