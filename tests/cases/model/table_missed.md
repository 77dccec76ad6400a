| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model against transistors, PSRR at 1 MHz | at most 3 | 0.0150 | dB | typical iload=500u | 0.0022 | 0.0150 | met on the schematic |
| model card run at the other load, PSRR at 1 MHz | at most 3 | 3.4000 | dB | slow_cold iload=50u | 0.4532 | 3.4000 | missed on the schematic |
