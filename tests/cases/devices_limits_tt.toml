# Specification of one corner for the device table tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.08
temp = 27

[[spec]]
name = "search_delay"
figure = "search.delay_ns"
max = 1.5
unit = "ns"
