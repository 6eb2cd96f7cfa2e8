* ${title}
${header}
.include "${netlist}"
xdut ${ports} ${cell}
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}
${load}
.option ${options}
.control
set wr_singlescale
set wr_vecnames
save ${probes}
${runs}
quit
.endc
.end
