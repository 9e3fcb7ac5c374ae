target_3sigma = 0.017
[operating_point
temperature_c = 27.0
