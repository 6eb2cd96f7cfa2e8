# stage parameter sets that make variants signs off with drc and lvs; a set with
# `refused` must be turned away by the generator with that message instead
# a set gives the values that it changes and takes the defaults for the others, so
# these sets, written before the load parameter, draw the default load

# eight sets drawn at random inside the documented range; all but drawn7 drew
# off-grid shapes or broke a rule before the ring step and the via snap
[[set]]
name = "drawn1"
values = {ring = "0.450u", spacing = "0.850u", w = "0.725u", fingers = "2", stack = "3", diode_w = "0.460u", diode_l = "0.395u"}

[[set]]
name = "drawn2"
values = {ring = "0.665u", spacing = "1.080u", w = "0.555u", fingers = "1", stack = "3", diode_w = "0.540u", diode_l = "0.775u"}
refused = "ring: 0.665u is off its 0.01 um step"

[[set]]
name = "drawn3"
values = {ring = "0.985u", spacing = "1.185u", w = "0.300u", fingers = "2", stack = "3", diode_w = "0.390u", diode_l = "0.900u"}
refused = "ring: 0.985u is off its 0.01 um step"

[[set]]
name = "drawn4"
values = {ring = "0.545u", spacing = "0.955u", w = "0.400u", fingers = "2", stack = "3", diode_w = "0.565u", diode_l = "0.645u"}
refused = "ring: 0.545u is off its 0.01 um step"

[[set]]
name = "drawn5"
values = {ring = "0.695u", spacing = "0.505u", w = "0.390u", fingers = "2", stack = "1", diode_w = "0.740u", diode_l = "0.455u"}
refused = "ring: 0.695u is off its 0.01 um step"

[[set]]
name = "drawn6"
values = {ring = "0.985u", spacing = "0.660u", w = "0.315u", fingers = "2", stack = "1", diode_w = "0.305u", diode_l = "0.750u"}
refused = "ring: 0.985u is off its 0.01 um step"

[[set]]
name = "drawn7"
values = {ring = "0.710u", spacing = "0.355u", w = "0.560u", fingers = "2", stack = "1", diode_w = "0.520u", diode_l = "0.465u"}

[[set]]
name = "drawn8"
values = {ring = "0.585u", spacing = "0.705u", w = "0.800u", fingers = "1", stack = "3", diode_w = "0.670u", diode_l = "0.985u"}
refused = "ring: 0.585u is off its 0.01 um step"

# the six refused sets with the ring taken up to its step, so that their odd
# widths, lengths and spacings still go through drc and lvs
[[set]]
name = "drawn2_ring"
values = {ring = "0.670u", spacing = "1.080u", w = "0.555u", fingers = "1", stack = "3", diode_w = "0.540u", diode_l = "0.775u"}

[[set]]
name = "drawn3_ring"
values = {ring = "0.990u", spacing = "1.185u", w = "0.300u", fingers = "2", stack = "3", diode_w = "0.390u", diode_l = "0.900u"}

[[set]]
name = "drawn4_ring"
values = {ring = "0.550u", spacing = "0.955u", w = "0.400u", fingers = "2", stack = "3", diode_w = "0.565u", diode_l = "0.645u"}

[[set]]
name = "drawn5_ring"
values = {ring = "0.700u", spacing = "0.505u", w = "0.390u", fingers = "2", stack = "1", diode_w = "0.740u", diode_l = "0.455u"}

[[set]]
name = "drawn6_ring"
values = {ring = "0.990u", spacing = "0.660u", w = "0.315u", fingers = "2", stack = "1", diode_w = "0.305u", diode_l = "0.750u"}

[[set]]
name = "drawn8_ring"
values = {ring = "0.590u", spacing = "0.705u", w = "0.800u", fingers = "1", stack = "3", diode_w = "0.670u", diode_l = "0.985u"}
