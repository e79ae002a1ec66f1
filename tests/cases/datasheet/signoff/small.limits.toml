# small locked rows for the datasheet tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
figure = "trim.fs_ma"
min = 1.6
max = 2.4
unit = "mA"

[[spec]]
name = "offset"
figure = "linearity.inl_lsb"
max = 0.8
unit = "LSB"
samples = 3
