[[spec]]
name = "range_low"
figure = "line.spare_low_steps"
min = 1.0
unit = "coarse steps"

[[spec]]
name = "dither"
figure = "loop.dither_pp_ps"
max = 8.0
unit = "ps"

[[spec]]
name = "div4_ratio"
figure = "div4.ratio"
min = 4
max = 4
unit = "input cycles"

[[spec]]
name = "window"
figure = "model.window_ps"
min = 1
max = 5
unit = "ps"

[[spec]]
name = "lock_tt"
figure = "loop.locked"
min = 1
corners = ["tt"]
