| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model against transistors, PSRR at 1 MHz | at most 3 | 0.0150 | dB | typical iload=500u | 0.0022 | 0.0150 | met on the schematic |
| model against transistors, PSRR from 1 to 10 MHz | at most 3 | 0.4313 | dB | typical iload=500u | 0.1200 | 0.4313 | met on the schematic |
