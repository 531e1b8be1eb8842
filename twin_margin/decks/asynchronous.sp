* twin-margin asynchronous arc with the clock held: ${cell} ${pin} to ${output}
.lib "${models}" ${process}
.temp ${temperature}
.option ${options}
${netlist}
vpwr vpwr 0 ${vdd}
vclk ${clock} 0 pwl(${clock_wave})
vdata ${data} 0 pwl(${data_wave})
vasync ${async_pin} 0 pwl(${async_wave})
${side}
xdut ${connections} ${cell}
cload ${output} 0 ${load}
.tran ${step} ${stop} 0 ${max_step}
.end
