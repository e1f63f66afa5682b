| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| each line reaches T/4 at 3.2 GHz with coarse steps spare below | at least 1 | 3.05 | coarse steps | ss | 3.05 | 5.235 | met on the schematic |
| quarter-cycle error at 3.2 GHz: \|systematic\| plus 3-sigma mismatch | at most 5 | 2.464 | ps | tt | 1.733 | 2.464 | met on the schematic |
| stretch: quarter-cycle error at 3.2 GHz | at most 3 | 2.464 | ps | tt | 1.733 | 2.464 | met on the schematic (stretch) |
| cold lock at 3.2 GHz | at most 512 | 168 | cycles | tt | 164 | 168 | met on the schematic |
| power at 3.2 GHz with controller and divider | at most 0.8 |  | mW |  |  |  | not measured |
| failed checks in the controller bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| div4_ratio | at least 4, at most 4 | 4 | input cycles | tt | 4 | 4 | met on the schematic |
| div4_ratio with the temperature and supply ends crossed at each corner's process and passives | at least 4, at most 4 | 5 | input cycles | ss temp=125 vdd=0.665 | 4 | 5 | missed on the schematic |
