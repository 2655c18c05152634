kind = "analog"
kit = "ihp-sg13g2"
[[spec]]
name = "sense_margin"
figure = "search.margin_mv"
min = 150
