kind = "analog"

[[spec]]
name = "phase_margin_channel"
figure = "loop.pm_channel_deg"
at = {vout = [0.35, 1.0, 3.3], cload = ["10p", "1n"]}
stretch = true

[[spec]]
name = "quiescent"
figure = "supply.iq_ua"
stretch = true

[[bench]]
name = "supply"
deck = "bench/sink4/supply.sp"

[[spec]]
name = "settling"
figure = "enable.settle_us"
stretch = true
