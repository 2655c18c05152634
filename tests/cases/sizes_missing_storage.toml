kit = "ihp-sg13g2"

[compare]
search_w = 0.40
search_l = 0.13
data_w = 0.40
data_l = 0.13

[tile]
words = 2
bits = 2

[array]
words = 16
bits = 16
