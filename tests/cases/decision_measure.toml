# Synthetic out waveforms for the measurement part of the decision bench. Each row gives the level out
# settles to after the strobe of rows 1 to 4 and the delay in ns from the strobe at half supply to out
# at half supply. A row that keeps the previous level has no edge, so its delay is not used.

[in_order]
levels = [1, 0, 1, 0]
delays_ns = [4.0, 9.0, 6.0, 5.0]
errors = 0
t_decide_ns = 9.0

[reversed]
levels = [1, 0, 1, 0]
delays_ns = [9.0, 4.0, 5.0, 6.0]
errors = 0
t_decide_ns = 9.0

[slow_fall]
levels = [1, 0, 1, 0]
delays_ns = [5.0, 6.0, 5.0, 14.5]
errors = 0
t_decide_ns = 14.5

[one_wrong]
levels = [1, 1, 1, 0]
delays_ns = [4.0, 0.0, 0.0, 5.0]
errors = 1

[too_late]
levels = [1, 0, 1, 0]
delays_ns = [4.0, 5.0, 6.0, 16.0]
errors = 1
