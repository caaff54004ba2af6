# Model against transistors

| Figure | Model | Transistors | Error |
|---|---|---|---|
| high-pass corner | 3.1 kHz | 3.0 kHz | 3.3% |
