kit = "ihp-sg13g2"

[[corner]]
name = "odd"
process = "xx"
vdd = 1.08
temp = 27
