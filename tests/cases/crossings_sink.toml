# sink rows for the crossings tests
kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "ratio_error"
figure = "compliance.ratio_error_pct"
unit = "%"
min = -1.0
max = 1.0
at = {temp = [-40, 27, 125], vdd = [2.7, 3.3, 3.6]}

[[spec]]
name = "phase_margin_channel"
figure = "loop.pm_channel_deg"
min = 50
at = {vout = [0.35, 1.0, 3.3], cload = ["10p", "1n"]}

[[spec]]
name = "quiescent"
figure = "supply.iq_ua"
max = 300

[library]
cells = ["sink4"]

# stretch rows

[[spec]]
name = "settling"
figure = "enable.settle_us"
max = 5
stretch = true

[[spec]]
name = "unlimited"
figure = "supply.line_pct"
stretch = true
