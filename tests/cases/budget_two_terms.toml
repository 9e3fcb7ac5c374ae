# Two sources with coefficient a and sensitivity s; w = a s.
# The least total area with sum(w^2 / area) = sigma^2 is area_i = w_i (w_1 + w_2) / sigma^2.
sigma_v = 1.0e-3

[[term]]
name = "large"
coefficient = 1.0e-2
sensitivity = 2.0
area_um2 = 500.0

[[term]]
name = "small"
coefficient = 5.0e-3
sensitivity = 1.0
area_um2 = 125.0
