# made-up channel configuration for tests/test_datasheet.py
include = "signoff/channel.limits.toml"

[[bench]]
name = "flat"
deck = "benches/flat.sp"

[[bench]]
name = "model"
command = "python3 scripts/model.py model --signoff"
cell = ["offset_core"]

[[bench]]
name = "settle"
command = "python3 scripts/model.py settle --signoff"
cell = ["offset_core"]

[[spec]]
name = "vbc_max"
figure = "vce.vbc_max_v"
stretch = true
unit = "V"
about = "Largest base-collector forward voltage, printed"
