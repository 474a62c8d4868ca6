[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "return_loss"
figure = "stage.return_loss_db"
min = 10
unit = "dB"
about = "differential return loss of the extracted output stage (extracted layout)"
