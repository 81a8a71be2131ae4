| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| weaker stage's differential peak with both tails held on, extracted core | at least 400 | 900 | mV | ss_1v62_m40 | 900 | 1070 | met |
