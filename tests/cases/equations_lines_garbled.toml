[[width]
compare_w = 0.2
