include = "signoff/limits.toml"

[[spec]]
name = "divider_speed"
figure = "divider.f_max_ok_mhz"
min = 460
unit = "MHz"
stretch = true
