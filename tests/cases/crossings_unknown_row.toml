[[spec]]
name = "offset"
figure = "supply.offset_mv"
