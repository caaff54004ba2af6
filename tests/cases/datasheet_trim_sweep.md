# Offset against trim code

| Temperature (C) | Step (mV/code) |
|---|---|
| 27 | 0.5960 |
