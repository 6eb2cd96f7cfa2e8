# driver parameter sets that make variants signs off with drc and lvs, drawn at random inside
# the documented range (ring on its 0.01 um step, w on the 0.005 um grid);
# a set with `refused` must be turned away by the generator with that message instead

[[set]]
name = "drawn1"
values = {ring = "0.41u", w = "11.260u"}

[[set]]
name = "drawn2"
values = {ring = "0.42u", w = "6.235u"}

[[set]]
name = "drawn3"
values = {ring = "0.79u", w = "11.695u"}

[[set]]
name = "drawn4"
values = {ring = "0.67u", w = "4.935u"}

[[set]]
name = "drawn5"
values = {ring = "0.75u", w = "0.615u"}

[[set]]
name = "drawn6"
values = {ring = "0.50u", w = "11.400u"}

# off the grid and past the room, each by one step
[[set]]
name = "w_off_grid"
values = {w = "4.0025u"}
refused = "w: 4.0025u is off the 0.005 um grid"

[[set]]
name = "w_past_room"
values = {w = "12.005u"}
refused = "w: 12.005u is above the template's room"
