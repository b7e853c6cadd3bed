| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean VOUT minus VREF over a fixed window of 32 clock periods in steady state | at least -20, at most 20 | -15 | mV | ss_hot iload=0.0001 | -15 | 12 | met |
| peak-to-peak VOUT over the same 32-period window | at most 40 | 40.02 | mV | ss_hot iload=0.0005 | 21.39 | 40.02 | missed |
| load at which VOUT falls to 1.47 V with every unit switch on | at least 1 | 1.2897 | mA | ss_hot | 1.2897 | 1.5944 | met |
| VREF minus lowest VOUT after a 100 uA to 1 mA step with a 100 ns edge | at most 100 | 1449.7 | mV | tt iload=0.0001 | 1449.7 | 1449.7 | missed (stretch) |
| bounding box \| whole regulator | at most 60000 | 58367 | um2 | dldo, bounding box | 58367 | 58367 | met (stretch) |
