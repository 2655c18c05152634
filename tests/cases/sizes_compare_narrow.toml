kit = "ihp-sg13g2"

[storage]
pull_down_w = 0.40
pull_down_l = 0.13
access_w = 0.26
access_l = 0.13
pull_up_w = 0.15
pull_up_l = 0.13
cell_ratio = 1.54
pull_up_ratio = 0.58

[compare]
search_w = 0.395  # one grid step under the least compare width
search_l = 0.13
data_w = 0.40
data_l = 0.13

[tile]
words = 2
bits = 2

[array]
words = 16
bits = 16
