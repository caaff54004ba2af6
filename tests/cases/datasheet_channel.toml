# made-up channel configuration for tests/test_datasheet.py
include = "signoff/channel.limits.toml"

[[spec]]
name = "vbc_max"
figure = "vce.vbc_max_v"
stretch = true
unit = "V"
about = "Largest base-collector forward voltage, printed"
