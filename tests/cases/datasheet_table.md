| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual output offset after trim (mismatch) | at most 2 | 0.35 | mV | tt sample 2 | 0.12 | 0.35 | met on the schematic |
| Baseband flatness, loop closed | at most 1 | 0.43 | dB | slow | 0.05 | 0.43 | met on the schematic |
| Phase margin of the offset loop | at least 55 | 89.7 | deg | fast | 89.7 | 89.9 | met on the schematic |
| Output noise added by the offset loop | at most 0.5 |  | dB |  |  |  | not measured (stretch) |
| Output offset within 1 mV after power-up, on the model | at most 50 | 14.1 | us | slow | 11 | 14.1 | met (stretch) |
| Model high-pass corner against the transistors | at most 15 | 4.2 | % | tt | 4.2 | 4.2 | met on the schematic |
| Largest base-collector forward voltage, printed | no limit | 0.31 | V | tt | 0.12 | 0.55 | measured on the schematic (stretch) |
