# two crossings and three rows, for tests/test_crossings_table.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold_high_bcs"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "x_comparator_noise"
figure = "comp_noise.noise_uv"
max = 120
unit = "uV"
at = {temp = 85}

[[spec]]
name = "x_tail_headroom"
figure = "comp_headroom.tail_mv"
min = 100
unit = "mV"

[[spec]]
name = "x_tap_kick"
figure = "tap_kick.tap_shift_lsb"
max = 0.25
unit = "LSB"
corners = ["ff_cold_high_bcs"]
reason = "a test of rows that name their corners"

[[spec]]
name = "x_ladder_current"
figure = "ladder.current_ua"
max = 1.0
unit = "uA"
