| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| four drawn stages closed as a ring with every band capacitor switched out, the stage's whole tail current on its signal pairs and none on its cross-coupled pairs; the top of the ring's tuning, which the loop needs at 3.6 GHz | at least 3.6 | 5.5476 | GHz | slow | 5.5476 | 8.2955 | met |
