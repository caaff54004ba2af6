<!-- test case for tests/test_datasheet.py, with made-up figures -->
# Conversion gain, schematic against extracted

| Corner | Schematic (dB) | Extracted (dB) | Layout cost (dB) |
|---|---|---|---|
| tt | 24.31 | 23.87 | 0.44 |
| slow | 23.02 | 22.41 | 0.61 |
| fast | 22.75 | 22.12 | 0.63 |
