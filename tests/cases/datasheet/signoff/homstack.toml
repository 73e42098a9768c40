include = "signoff/homstack.rows.toml"

[[spec]]
name = "vmax_ramp"
figure = "idle.vmax_ramp_v"
max = 1.98
unit = "V"
about = "largest voltage over the supply ramps"
