# made-up limits for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 105

[[spec]]
name = "residual_offset"
figure = "trim.residual_mv"
max = 2
unit = "mV"
samples = 3
about = "Residual output offset after trim (mismatch)"

[[spec]]
name = "bb_flatness"
figure = "flat.flatness_db"
max = 1
unit = "dB"
about = "Baseband flatness, loop closed"

[[spec]]
name = "pm_offset_loop"
figure = "loops.pm_offset_deg"
min = 55
unit = "deg"
about = "Phase margin of the offset loop"

[[spec]]
name = "noise_penalty"
figure = "noise.penalty_db"
max = 0.5
stretch = true
unit = "dB"
about = "Output noise added by the offset loop"

[[spec]]
name = "powerup_settling"
figure = "settle.settle_us"
max = 50
stretch = true
unit = "us"
about = "Output offset within 1 mV after power-up, on the model"

[[spec]]
name = "model_hp_corner"
figure = "model.hp_error_pct"
max = 15
unit = "%"
corners = ["tt"]
reason = "compared at typical alone"
about = "Model high-pass corner against the transistors"
