[[spec]]
name = "tuning_low"
figure = "vco.f_low_mhz"
max = 400
unit = "MHz"

[[spec]]
name = "bandwidth_low"
figure = "model.bandwidth_khz"
min = 140
unit = "kHz"
