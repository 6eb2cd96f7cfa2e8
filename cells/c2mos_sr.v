// the structural netlist over the cells' own models
`include "cells/c2mos_latp.v"
`include "cells/c2mos_latn.v"
`include "cells/gdrv_x4.v"
`include "cells/gdrv_x16.v"
`include "flow/c2mos_sr/c2mos_sr.v"
