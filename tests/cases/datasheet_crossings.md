# Corner crossings

## ss_wcs_3v6_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband flatness, loop closed | at most 1 | 0.43085 | dB | ss_wcs_3v6_cold | 0.43085 | 0.43085 | met on the schematic |
| Largest base-collector forward voltage, printed | no limit | 0.26185 | V | ss_wcs_3v6_cold | 0.26185 | 0.26185 | measured on the schematic (stretch) |

## ff_bcs_3v0_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband flatness, loop closed | at most 1 | 1.2 | dB | ff_bcs_3v0_hot | 1.2 | 1.2 | missed on the schematic |
| Largest base-collector forward voltage, printed | no limit | 0.16387 | V | ff_bcs_3v0_hot | 0.16387 | 0.16387 | measured on the schematic (stretch) |
