# Sizes that the comparator_good_* logs were run with, a copy of the committed sizes at the time.
kit = "ihp-sg13g2"

# Two 6T storage cells, X and Y, sized alike
[storage]
pull_down_w = 0.40
pull_down_l = 0.13
access_w = 0.26
access_l = 0.13
pull_up_w = 0.15
pull_up_l = 0.13
cell_ratio = 1.54  # (pull_down_w / pull_down_l) / (access_w / access_l), read stability
pull_up_ratio = 0.58  # (pull_up_w / pull_up_l) / (access_w / access_l), write margin

# Match-line pull-down stacks, search-gated device on the match-line side
[compare]
search_w = 0.40
search_l = 0.13
data_w = 0.40
data_l = 0.13

# Tile signed off before the array is drawn
[tile]
words = 2
bits = 2

# Array core: the line capacitances are measured on it
[array]
words = 16
bits = 16

# Race timing and levels of the match-line sensing
[sense]
vref = 0.17
k = 0.72
lead_columns = 0
detector_fraction = 0.30
cycle_ns = 3.90
input = "comparator"
release = "setup"

# Gated pMOS current source on every match line
[charge]
w = 1.60
l = 0.50
switch_w = 0.50
switch_l = 0.13

# Match-line hold-down nMOS
[precharge]
w = 0.30
l = 0.13

# StrongARM comparator with pMOS inputs, its hold latch and output buffer
[comparator]
input_w = 0.80
input_l = 0.20
tail_w = 0.60
latch_n_w = 0.25
latch_p_w = 0.30
reset_w = 0.15
hold_n_w = 0.15  # NOR hold latch
hold_p_w = 0.20
latch_buffer_n_w = 0.15  # output buffer, 2 fF load
latch_buffer_p_w = 0.30
l = 0.13

# Dummy-line detector: pMOS-input amplifier, inverter and strobe buffer
[detector]
input_w = 3.00
input_l = 0.13
load_w = 1.60
load_l = 0.50
tail_w = 3.00
tail_l = 0.50
inverter_n_w = 0.15
inverter_p_w = 1.00  # switching point near 0.57 V, so the coupling capacitor is inverted
strobe_n_w = 2.00
strobe_p_w = 1.20
l = 0.13
tail_current_ua = 3.60  # first inverter shorted at its switching point, tt
strobe_load_ff = 47.00  # 17 comparator strobe inputs and 10 fF of wire
enable_w = 1.00
foot_w = 2.00
reset_w = 0.15
keeper_w = 0.15
nand_n_w = 0.30
nand_p_w = 0.30
mirror_switch_w = 1.00
mirror_reset_w = 0.30
coupling_w = 2.00
coupling_l = 0.50
clock_n_w = 0.30
clock_p_w = 0.60
sample_w = 0.30
connect_w = 1.00
cancel_w = 0.75
second_n_w = 0.15
second_p_w = 0.50
third_n_w = 0.60
third_p_w = 0.40
fourth_n_w = 0.40
fourth_p_w = 1.50
reset_p_w = 0.30  # its charge at the release lifts the input, which takes up the first inverter's lag on a slow ramp

# Search-line driver with its equalizer
[driver]
n_w = 0.30
p_w = 0.60
share_w = 0.60
l = 0.13

# Bias cell: the replica stack keeps its own width, so the halved-cell fault does not reach it
[bias]
replica_w = 0.40
replica_l = 0.13
vref_cap_pf = 0.70
