<!-- test case for tests/test_datasheet.py, with made-up figures -->
# Conversion gain, schematic against extracted

| Corner | Schematic (dB) | Extracted (dB) | Layout cost (dB) | With wire resistance (dB) |
|---|---|---|---|---|
| tt | 24.31 | 23.87 | 0.44 | 23.80 |
| slow | 23.02 | 22.41 | 0.61 | 22.35 |
| fast | 22.75 | 22.12 | 0.63 | 22.05 |
