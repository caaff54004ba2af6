# Channels with a straight offset against code: offset(code) = base_mv + (code - 16) * lsb_mv.
# code is the code the search must end on; the neighbours' readings are given to show why.

[[case]]
name = "positive offset, lower code nearer"
base_mv = 3.1
lsb_mv = 0.625
code = 11          # 11: -0.025 mV, 12: +0.600 mV

[[case]]
name = "negative offset, lower code nearer"
base_mv = -4.4
lsb_mv = 0.625
code = 23          # 23: -0.025 mV, 24: +0.600 mV

[[case]]
name = "positive offset, upper code nearer"
base_mv = 2.6
lsb_mv = 0.625
code = 12          # 11: -0.525 mV, 12: +0.100 mV

[[case]]
name = "negative offset, upper code nearer"
base_mv = -2.2
lsb_mv = 0.625
code = 20          # 19: -0.325 mV, 20: +0.300 mV

[[case]]
name = "design review DR2 sample"
base_mv = 3.15
lsb_mv = 0.625
code = 11          # 10: -0.600 mV (where the sign alone stops), 11: +0.025 mV

[[case]]
name = "zero offset"
base_mv = 0.0
lsb_mv = 0.625
code = 16

[[case]]
name = "beyond the top of the range"
base_mv = 15.0
lsb_mv = 0.625
code = 0
limit = "code 0"

[[case]]
name = "beyond the bottom of the range"
base_mv = -15.0
lsb_mv = 0.625
code = 31
limit = "code 31"
