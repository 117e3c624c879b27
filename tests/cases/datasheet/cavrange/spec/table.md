| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| segment gain 32 | at most 0.8 | 0.61 | % | ff_hot sample 2 | 0.12 | 0.61 | met on the schematic |
| analog supply power at 4 MS/s, average over whole clock cycles | at most 1.6 | 0.98153 | mW | tt | 0.98153 | 0.98153 | met on the schematic |
| worst differential loop phase margin over the three OTAs in both gain settings with their real loads | at least 60 | 58.5 | deg | ss_cold | 58.5 | 73.846 | missed on the schematic |
| strobes after which some StrongARM's \|outp - outn\| is still below vdda/2 2 ns later, function bench | at most 0 | 0 | strobes | tt | 0 | 0 | met on the schematic |
| model against transistors on the gain-32 segment error, parameters from block simulations at the same corner | at most 0.1 | 0.042 | pp | tt | 0.042 | 0.042 | met on the schematic |
