| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s, all eight data bits, typical corner (transistors) | at most 0 | 2 | bits | tt_025C_1v80 | 2 | 2 | missed on the schematic |
| data bits compared with those sent, typical corner (transistors) | at least 1016 | 1024 | bits | tt_025C_1v80 | 1024 | 1024 | met on the schematic |
| PRBS7 bit errors at 2 Gb/s, all eight data bits, every corner (transistors) | at most 0 | 2 | bits | tt_025C_1v80 | 0 | 2 | missed on the schematic |
| data bits compared with those sent, every corner (transistors) | at least 1016 | 1016 | bits | ss_125C_1v71 | 1016 | 1032 | met on the schematic |
| eye height at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | at least 200 | 386.7 | mV | ss_125C_1v71 bit 5 | 386.7 | 420.9 | met on the schematic |
| eye width at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | at least 0.65 | 0.93 | UI | ss_125C_1v71 bit 2 | 0.93 | 0.97 | met on the schematic |
| eye width at the receiver pad, stretch goal, slow corner (transistors) | at least 0.75 | 0.93 | UI | ss_125C_1v71 bit 2 | 0.93 | 0.97 | met on the schematic |
| serialiser's last clock edge to the slicer decision, worst bit, slow corner (transistors) | at most 1.5 | 1.012 | ns | ss_125C_1v71 | 1.012 | 1.012 | met on the schematic |
| each slicer's sampling instant, on the strobe trim code that the logic trained on the model, from the centre of the eye at its input, absolute, worst bit and slicer, every corner (transistors) | at most 50 | 130.6 | ps | ff_n40C_1v89 slicer e | 12.5 | 130.6 | missed on the schematic |
| lane energy per data bit with VDD and VTT power and an eighth of the strobe path, typical corner (transistors) | at most 20 | 2.883 | pJ/bit | tt_025C_1v80 | 2.883 | 2.883 | met on the schematic |
| lane energy per data bit, stretch goal, typical corner (transistors) | at most 12 | 2.883 | pJ/bit | tt_025C_1v80 | 2.883 | 2.883 | met on the schematic (stretch) |
| model against transistors on the eye height at the receiver pad, absolute error, every corner (model and transistors) | at most 20 | 0.5536 | % | ss_125C_1v71 | 0.03254 | 0.5536 | met on the schematic |
| model against transistors on the eye width at the receiver pad, absolute error, every corner (model and transistors) | at most 20 | 2.151 | % | ff_n40C_1v89 | 1.064 | 2.151 | met on the schematic |
| detailed-route DRC violations of the logic in the kit's stock OpenROAD flow (flow) | at most 0 | 0 | violations | tt_025C_1v80 | 0 | 0 | met |
| on-chip variation derate applied, early and late, in the flow's timing (flow) | at least 5 | 5 | % | tt_025C_1v80 | 5 | 5 | met |
| period constrained on the 125 MHz word clock (flow) | at most 8 | 8 | ns | tt_025C_1v80 | 8 | 8 | met |
| period constrained on the 250 MHz clock of the 16:8 stage (flow) | at most 4 | 4 | ns | tt_025C_1v80 | 4 | 4 | met |
| worst setup slack at the slow Liberty corner, 5% derate (flow) | at least 0 | 0.412 | ns | tt_025C_1v80 | 0.412 | 0.412 | met |
| worst hold slack at the slow Liberty corner, 5% derate (flow) | at least 0 | 0.087 | ns | tt_025C_1v80 | 0.087 | 0.087 | met |
| worst setup slack at the fast Liberty corner, 5% derate (flow) | at least 0 | 1.93 | ns | tt_025C_1v80 | 1.93 | 1.93 | met |
| worst hold slack at the fast Liberty corner, 5% derate (flow) | at least 0 | 0.051 | ns | tt_025C_1v80 | 0.051 | 0.051 | met |
| receiver input offset before trim, absolute, each slicer, worst of 30 mismatch samples at typical (transistors) | at most 25 | 17.82 | mV | tt_025C_1v80 sample 2 | 3.1 | 17.82 | met on the schematic |
| largest step of the 5-bit strobe delay trim, slow corner (transistors) | at most 20 | 17.39 | ps | ss_125C_1v71 | 17.39 | 17.39 | met on the schematic |
| delay from code 0 to code 31 of the strobe delay trim, slow corner (transistors) | at least 400 | 507.4 | ps | ss_125C_1v71 | 507.4 | 507.4 | met on the schematic |
| codes whose delay is not above the previous code's, slow corner (transistors) | at most 0 | 0 | codes | ss_125C_1v71 | 0 | 0 | met on the schematic |
| codes of the strobe delay trim, over every setting that its pins select, at which its output does not carry each edge of the strobe once (an edge missing or an edge added), every corner (transistors) | at most 0 | 2 | codes | ss_125C_1v71 | 0 | 2 | missed on the schematic |
| Vref DAC: VTT less the output at code 0, every corner (transistors) | at least 120 | 128.6 | mV | ss_125C_1v71 | 128.6 | 149.6 | met on the schematic |
| Vref DAC: the output at code 63 less VTT, every corner (transistors) | at least 120 | 128.4 | mV | ss_125C_1v71 | 128.4 | 149.8 | met on the schematic |
| Vref DAC: codes whose output is not above the previous code's, every corner (transistors) | at most 0 | 0 | codes | tt_025C_1v80 | 0 | 0 | met on the schematic |
| insertion loss of the victim line at 1 GHz, 50 ohm ports, neighbours terminated (channel model) | at least 2 | 2.486 | dB | tt_025C_1v80 | 2.486 | 2.486 | met on the schematic |
| word-to-word latency in 125 MHz cycles, every corner (logic on the model) | at most 6 | 5 | cycles | ss_125C_1v71 | 3 | 5 | met on the schematic |
| word clocks to train all eight bits, Vref and strobe delay, every corner (logic on the model) | at most 4000 | 2353 | cycles | tt_025C_1v80 | 2224 | 2353 | met on the schematic |
| trained strobe delay code from an exhaustive sweep's centre, absolute, every corner (logic on the model) | at most 1 | 0.5 | steps | ss_125C_1v71 | 0 | 0.5 | met on the schematic |
| trained Vref code from an exhaustive sweep's centre, absolute, worst bit, every corner (logic on the model) | at most 1 | 1 | steps | ff_n40C_1v89 | 0.5 | 1 | met on the schematic |
| failed checks of the logic's self-checking bench around the model, full byte width (logic on the model) | at most 0 | 0 | checks | tt_025C_1v80 | 0 | 0 | met |
| an offset beyond the DAC's range ended in a flagged time-out (logic on the model) | at least 1 | 4 | cases | tt_025C_1v80 | 4 | 4 | met |
| outputs of the logic that are unknown after reset, Icarus (logic) | at most 0 | 0 | outputs | tt_025C_1v80 | 0 | 0 | met |
| PRBS7 bit errors at 2 Gb/s on the byte's spare data bit through pads and channel beside the eight, every corner (transistors) | at most 0 | 1 | bits | ss_125C_1v71 | 0 | 1 | missed on the schematic |
| cases of the 16-bit lane with one dead bit (each of a byte's eight data bits and its spare in turn, dead as an open microbump) in which training does not end with that bit mapped out, the byte's bits trained and PRBS7 error-free on all sixteen data bits (logic on the model) | at most 0 | 0 | cases | tt_025C_1v80 | 0 | 0 | met |
| a byte with two dead bits ended in a flagged training error, with the other byte trained (logic on the model) | at least 1 | 1 | cases | tt_025C_1v80 | 1 | 1 | met |
| word clocks to train the 16-bit lane, both bytes with their spares, Vref, strobe delay and repair, worst of the repair cases (logic on the model) | at most 4000 | 3120 | cycles | tt_025C_1v80 | 3120 | 3120 | met |

<!-- written by python3 tests/cases/gen_datasheet_run.py -->
