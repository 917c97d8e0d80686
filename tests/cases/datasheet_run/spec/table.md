| Row | Limit | Unit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Netlist | Status |
|---|---|---|---|---|---|---|---|
| each slicer's sampling instant, on the strobe trim code that the logic trained on the model, from the centre of the eye at its input, absolute, worst bit and slicer, every corner (transistors) | <= 50 | ps | 56.83 | 38.02 | 130.6 | schematic | missed on the schematic |
| receiver input offset before trim, absolute, each slicer, worst of 30 mismatch samples at typical (transistors) | <= 25 | mV | 17.82 |  |  | schematic | met on the schematic |
| eye height at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 200 | mV |  | 386.7 |  | schematic | met on the schematic |
| eye width at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 0.65 | UI |  | 0.93 |  | schematic | met on the schematic |
| eye width at the receiver pad, stretch goal, slow corner (transistors) | >= 0.75 | UI |  | 0.93 |  | schematic | met on the schematic |
| lane energy per data bit with VDD and VTT power and an eighth of the strobe path, typical corner (transistors) | <= 20 | pJ/bit | 3.175 |  |  | schematic | met on the schematic |
| lane energy per data bit, stretch goal, typical corner (transistors) | <= 12 | pJ/bit | 3.175 |  |  | schematic | met on the schematic (stretch) |
| Vref DAC: VTT less the output at code 0, every corner (transistors) | >= 120 | mV | 139.3 | 128.6 | 149.6 | schematic | met on the schematic |
