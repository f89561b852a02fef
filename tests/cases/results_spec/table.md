| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band | at most 3.12 | 2.8339 | GHz | tt temp=125 | 2.674 | 2.8339 | met on the schematic |
| closed-loop -3 dB bandwidth | at most 4 | 2.59 | MHz | tt | 1.627 | 2.59 | met on the schematic |
| closed-loop -3 dB bandwidth | at least 1.5 | 1.627 | MHz | ss_hot | 1.627 | 2.59 | met on the schematic |
| rms jitter 10 kHz-40 MHz, estimated | at most 1.2 | 0.407 | ps | ss_hot | 0.3386 | 0.407 | met on the schematic (stretch) |
| C2 in total with the varactors' \|load\| on vctrl | at least 1.2, at most 2.2 | 1.4965 | pF | ss_hot temp=125 | 1.4965 | 1.8398 | met on the schematic |
