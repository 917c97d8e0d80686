| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| drawn receiver front end: slicing clock edge to the 50% point of its latch output, the pad alternating 10 mV above and below vref so that every decision flips its latch, worst of both slicers and both signs, every corner (extracted layout) | at most 350 | 333.2 | ps | ss_125C_1v71 | 185.6 | 333.2 | met |
