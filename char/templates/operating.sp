* ${title}
${header}
.include "${netlist}"
${states}
.option ${options}
.control
op
${prints}
quit
.endc
.end
