[[spec]]
name = "quiescent"
figure = "supply.iq_total_ua"
