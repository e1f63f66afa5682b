kind = "models"

[[spec]]
name = "range_low"
figure = "line.spare_low_steps"
min = 1.0
unit = "coarse steps"
about = "each line reaches T/4 at 3.2 GHz with coarse steps spare below"

[[spec]]
name = "quarter_error"
figure = "loop.quarter_error_ps"
max = 5.0
unit = "ps"
about = "quarter-cycle error at 3.2 GHz: |systematic| plus 3-sigma mismatch"

[[spec]]
name = "quarter_error_stretch"
figure = "loop.quarter_error_ps"
max = 3.0
unit = "ps"
stretch = true
about = "stretch: quarter-cycle error at 3.2 GHz"

[[spec]]
name = "cold_lock_3g2"
figure = "model.cold_lock_cycles_3g2"
max = 512
unit = "cycles"
about = "cold lock at 3.2 GHz"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 0.8
unit = "mW"
corners = ["tt"]
about = "power at 3.2 GHz with controller and divider"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks in the controller bench"

[[spec]]
name = "div4_ratio"
figure = "div4.ratio"
min = 4
max = 4
unit = "input cycles"

[[spec]]
name = "div4_ratio_crossings"
figure = "div4.ratio"
min = 4
max = 4
unit = "input cycles"
at = {temp = [-40, 125], vdd = [0.665, 0.735]}
about = "div4_ratio with the temperature and supply ends crossed at each corner's process and passives"
