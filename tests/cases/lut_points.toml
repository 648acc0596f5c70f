# Off-grid lengths and biases for the lookup test, each compared with a direct operating point at every table corner
corners = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
tolerance = 0.02

# Mid-bin lengths, and 5 nm above every model bin edge (0.185, 0.255, 0.505, 1.005, 1.505)
[lengths]
nfet_01v8_lvt = [0.158, 0.173, 0.185, 0.205, 0.237, 0.255, 0.31, 0.43, 0.505, 0.615, 0.93, 1.005, 1.27, 1.83]
pfet_01v8_lvt = [0.365, 0.43, 0.505, 0.61, 0.88, 1.005, 1.13, 1.42, 1.505, 1.66, 1.93]

# Finger width, VGS, VDS and VSB, all off the table's voltage steps; VDS of 0 compares gds only
[[bias]]
region = "weak inversion"
point = [0.5, 0.31, 0.43, 0.0]

[[bias]]
region = "moderate inversion"
point = [1.0, 0.52, 0.27, 0.13]

[[bias]]
region = "strong inversion"
point = [2.0, 0.87, 0.66, 0.27]

[[bias]]
region = "triode"
point = [4.0, 1.03, 0.06, 0.35]

[[bias]]
region = "closed switch"
point = [2.0, 1.13, 0.0, 0.21]
