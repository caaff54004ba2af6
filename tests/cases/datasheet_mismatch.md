# Trim over mismatch

| Figure | Value |
|---|---|
| parts | 4 |
| residual after trim, worst part | 0.337 mV (sample 4) |
