# row cell parameter sets that make variants signs off with drc and lvs, drawn at random inside
# the documented range on the 0.005 um grid; a set with `refused` must be turned away by the
# generator with that message instead

[[set]]
name = "drawn1"
values = {wn = "0.400u", wp = "0.490u"}

[[set]]
name = "drawn2"
values = {wn = "0.425u", wp = "0.360u"}

[[set]]
name = "drawn3"
values = {wn = "0.320u", wp = "0.985u"}

[[set]]
name = "drawn4"
values = {wn = "0.330u", wp = "0.765u"}

# off the grid, and past each end by one step
[[set]]
name = "wn_off_grid"
values = {wn = "0.5025u"}
refused = "wn: 0.5025u is off the 0.005 um grid"

[[set]]
name = "wn_past_room"
values = {wn = "0.565u"}
refused = "wn: 0.565u is above the template's room"

[[set]]
name = "wp_past_room"
values = {wp = "1.125u"}
refused = "wp: 1.125u is above the template's room"

[[set]]
name = "wp_under_contact"
values = {wp = "0.295u"}
refused = "wp: 0.295u is below the least value"
