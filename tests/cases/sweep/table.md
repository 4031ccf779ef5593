| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from power-down to within 0.1% of the final drive current | at most 2 |  | us |  |  |  | not measured |
| Power-down supply current, transistors | at most 1 | 0.022608 | uA | typical rsource=3meg | 0.022608 | 0.022608 | met on the schematic |
| Wake-up to within 0.1%, stretch | at most 1 | 1.2871 | us | ss_cold_3v0_bcs | 1.2871 | 1.2871 | missed on the schematic (stretch) |
