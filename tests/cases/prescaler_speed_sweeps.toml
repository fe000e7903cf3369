# Synthetic sweeps that tests/test_prescaler_speed_post.py writes as runs and judges with
# dacite_lo.prescaler_speed_post. Each run is made at its clock as with P = 4 and S = 1, so mc
# asks for a divide by 3 in periods 0, 4, 8 and so on, counted from the first period of the run.
# wrong lists the periods given the other modulus, stop the period after which pre_out stays low,
# and flat_mc the clocks at which mc never rises.

[all_right]
clocks = [460, 552, 662, 795, 954, 1145, 1374, 1648, 1978, 2373, 2848]
f_max_ok_mhz = 2848
f_max_capped = 1

[one_wrong_period_at_795]
clocks = [460, 552, 662, 795]
wrong = { 795 = [21] }
f_max_ok_mhz = 662
f_max_capped = 0

[divide_by_3_short_at_552]
clocks = [460, 552]
wrong = { 552 = [12] }
f_max_ok_mhz = 460
f_max_capped = 0

[prescaler_stops_at_954]
clocks = [460, 552, 662, 795, 954]
stop = { 954 = 20 }
f_max_ok_mhz = 795
f_max_capped = 0

[mc_stuck_low_at_552]
clocks = [460, 552]
flat_mc = [552]
f_max_ok_mhz = 460
f_max_capped = 0

[fails_at_460_and_383]
clocks = [460, 383, 319]
wrong = { 460 = [30], 383 = [12] }
f_max_ok_mhz = 319
f_max_capped = 0

[fails_under_460_down_to_the_last]
clocks = [460, 383, 319, 266, 222]
wrong = { 460 = [14], 383 = [14], 319 = [14], 266 = [14] }
f_max_ok_mhz = 222
f_max_capped = 0
