[[spec]]
name = "quiescent"
figure = "supply.iq_ua"
max 300
