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
name = "eye_height"
figure = "lane.eye_height_mv"
min = 200
unit = "mV"
about = "differential eye height at the dummy load (transistors)"

[[spec]]
name = "eye_modulation"
figure = "lane.imod_ma"
min = 11.5
max = 12.5
unit = "mA"
about = "modulation current of the eye run (transistors)"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 35
unit = "pJ"
corners = ["tt"]
reason = "typical only"
about = "energy per bit (transistors)"

[[spec]]
name = "return_loss_6g4"
figure = "blocks.return_loss_6g4_db"
min = 12
unit = "dB"
stretch = true
about = "differential return loss to 6.4 GHz (transistors)"

[[spec]]
name = "ber"
figure = "blocks.ber_log10"
max = -12
stretch = true
about = "model-estimated error rate, log10 (model)"

[[spec]]
name = "duty_step_mismatch"
figure = "mismatch.dcc_max_step_ps"
max = 1.5
unit = "ps"
samples = 2
corners = ["slow_hot"]
about = "largest duty change with mismatch (transistors)"

[[spec]]
name = "imod_monotonic_mismatch"
figure = "mismatch.imod_rising_steps"
min = 15
samples = 2
corners = ["slow_hot"]
about = "rising steps of the modulation current with mismatch (transistors)"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no analog corner"
about = "failed checks in the logic benches"
