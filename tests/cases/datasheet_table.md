| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| average supply power while receiving, extracted core | at most 6 | 3.5 | mW | tt_1v80_25 quench_periods=32 | 3.5 | 3.5 | met on the schematic |
| power-down supply current, sequencer included | at most 2 | 0.05 | uA | ff_1v98_105 | 0.05 | 0.05 | met on the schematic |
| enable to filtered detector output settled within 5 % at -50 dBm | at most 2 | 1.8 | us | ss_1v62_m40 quench_periods=32 | 1.3 | 1.8 | met on the schematic |
| detector log slope, -60 to -40 dBm step, extracted core | at least 0.5 | 0.52 | mV/dB | ss_1v62_m40 | 0.52 | 0.8 | met on the schematic |
| each stage reaches 400 mV differential peak within one on-phase at -60 dBm | at least 400 | 730 | mV | ss_1v62_m40 | 730 | 730 | met on the schematic |
| delay codes to spare on each side of the model's best stage-2 delay | at least 2 | 4 | codes | tt_1v80_25 sample 2 | 4 | 5 | met on the schematic |
| sensitivity for 10 dB SNR, model, .noise estimate | at most -68 | -71 | dBm | ss_1v62_m40 | -74 | -71 | met on the schematic |
| stretch sensitivity for 10 dB SNR, model, .noise estimate | at most -80 | -74 | dBm | tt_1v80_25 | -74 | -74 | missed on the schematic (stretch) |
| model against transistors, detector output at -50 dBm | at most 15 |  | % |  |  |  | not measured |
| whole receiver tells a -60 dBm carrier from none, typical corner | at least 10 | 20 | mV | tt_1v80_25 | 20 | 20 | met on the schematic |
| whole receiver tells a -60 dBm carrier from none | at least 10 | 20 | mV | tt_1v80_25 | 20 | 32 | met on the schematic |
| sequencer self-checking bench, failed checks | at most 0 | 0 | checks | tt_1v80_25 | 0 | 0 | met on the schematic |
| sequencer outputs unknown after reset | at most 0 | 0 | outputs | tt_1v80_25 | 0 | 0 | met on the schematic |
| sequencer setup slack, worst of slow and fast with 5 % derate | at least 0 | 4.2 | ns | tt_1v80_25 | 4.2 | 4.2 | met on the schematic |
| sequencer hold slack, worst of slow and fast with 5 % derate | at least 0 | 0.3 | ns | tt_1v80_25 | 0.3 | 0.3 | met on the schematic |
| sequencer routing violations after the stock flow | at most 0 | 0 | violations | tt_1v80_25 | 0 | 0 | met on the schematic |
| stage 1's negative conductance over the loaded tank's, tail fully on | at least 1.5 | 1.45 |  | ff_1v98_105 | 1.45 | 2 | missed on the schematic |
| whole receiver tells a -60 dBm carrier from none, every mismatch sample | at least 10 | 12.5 | mV | tt_1v80_25 sample 2 | 12.5 | 36 | met on the schematic |
