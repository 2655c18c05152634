kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.08
temp = 27

[[spec]]
name = "sense_margin"
figure = "search.margin_mv"
min = "150"
