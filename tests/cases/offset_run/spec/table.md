| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| offset either way with one coarse step spare for each line at the 1.6 and 3.2 GHz lock codes, 50% duty | at least 16 | 19 | fine steps | ss | 19 | 29 | met on the schematic |
| ck90's shift with the lines split by every offset from -8 to 8 and by -16 and 16 at the 3.2 GHz lock code, so that every fine phase of both lines is taken, from the straight line through the shifts at -16 and 16 (whole core, transistors) | at most 1 | 0.55 | fine steps | ss | 0.21 | 0.55 | met on the schematic |
