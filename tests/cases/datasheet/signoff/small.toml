# small project rows for the datasheet tests
include = "signoff/small.limits.toml"

[[spec]]
name = "speed"
figure = "model.sfdr_dbc"
min = 42
unit = "dBc"
stretch = true

[[spec]]
name = "margin"
figure = "trim.headroom_mv"
min = 50
unit = "mV"
corners = ["ss_cold"]
at = {vdd = 1.98}
