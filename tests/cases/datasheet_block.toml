# made-up drawn block for tests/test_datasheet.py
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["switch_quad"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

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

[[bench]]
name = "quad"
deck = "benches/quad.sp"

[[spec]]
name = "quad_vce_max"
figure = "quad.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 3.6}
cell = "switch_quad"
about = "Largest collector-emitter voltage of the extracted switching quad at 3.6 V"
