include = "limits.toml"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[spec]]
name = "pfd_reset_pulse"
figure = "pfd.reset_ps"
min = 15
max = 20
unit = "ps"
about = "PFD reset pulse at zero phase error"
