kit = "ihp-sg13g2"

[storage
pull_down_w = 0.40
pull_down_l 0.13
