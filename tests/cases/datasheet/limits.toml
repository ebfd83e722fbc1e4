kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "duty_low"
figure = "duty.duty_min_pct"
min = 47
unit = "%"
about = "least duty; transistors"

[[spec]]
name = "duty_high"
figure = "duty.duty_max_pct"
max = 53
unit = "%"
about = "greatest duty"

[[spec]]
name = "osc_high_edge"
figure = "vco.fmax_ghz"
min = 8.0
unit = "GHz"
about = "highest band"
at = {temp = [-40, 125]}

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 32
unit = "mW"
about = "analog power"
corners = ["tt"]

[[spec]]
name = "loop_bandwidth"
figure = "model.bw_mhz"
min = 3.6
max = 4.4
unit = "MHz"
about = "bandwidth"
corners = ["tt"]

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
about = "violations after routing"
corners = ["tt"]

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 32
unit = "mW"
stretch = true
about = "reported: the routed logic's power"
corners = ["tt"]

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 32
