[[spec]]
name = "unlimited"
figure = "supply.line_pct"
