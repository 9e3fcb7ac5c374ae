target_3sigma = 0.017

[operating_point]
temperature_c = 27.0
vref_v = 1.2
mirror_early_voltage_v = 27.0

[[device]]
name = "p1"
kind = "pfet_01v8"
role = "mirror_q1"
w_um = 26.0
l_um = 8.0
gm_over_id = 12.0
drain_current_a = 2.0e-6

[[device]]
name = "p2"
kind = "pfet_01v8"
role = "mirror_q2"
w_um = 39.0
l_um = 12.0
gm_over_id = 12.0
drain_current_a = 2.0e-6

[[device]]
name = "p3"
kind = "pfet_01v8"
role = "mirror_out"
w_um = 32.5
l_um = 10.0
gm_over_id = 12.0
drain_current_a = 2.0e-6

[[device]]
name = "ma"
kind = "pfet_01v8_lvt"
role = "pair"
w_um = 106.0
l_um = 8.0
gm_over_id = 20.0
drain_current_a = 0.25e-6

[[device]]
name = "mb"
kind = "pfet_01v8_lvt"
role = "pair"
w_um = 106.0
l_um = 8.0
gm_over_id = 20.0
drain_current_a = 0.25e-6

[[device]]
name = "q1"
kind = "pnp_05v5_W3p40L3p40"
role = "q1"
count = 1
area_um2 = 11.56

[[device]]
name = "q2"
kind = "pnp_05v5_W3p40L3p40"
role = "q2"
count = 8
area_um2 = 11.56

[[device]]
name = "q3"
kind = "pnp_05v5_W3p40L3p40"
role = "q3"
count = 1
area_um2 = 11.56

[[device]]
name = "r1"
kind = "res_high_po"
role = "r1"
count = 6
w_um = 1.41
l_um = 18.0

[[device]]
name = "r2"
kind = "res_high_po"
role = "r2"
count = 52
w_um = 1.41
l_um = 18.0

[[device]]
name = "rsh"
kind = "res_high_po"
role = "rs"
count = 16
w_um = 0.35
l_um = 600.0
