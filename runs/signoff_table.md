| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at the RF port from 3 to 5 GHz, worst over every trim code | at most -7 | -10.266 | dB | ss_n40C_1v62 | -12.66 | -10.266 | met on the schematic |
| trimmed conversion gain at 3 GHz, 100 MHz IF | at least 10, at most 15 | 10.12 | dB | tt_027C_1v80 | 10.12 | 11.429 | met on the schematic |
| trimmed conversion gain at 4 GHz, 100 MHz IF | at least 10, at most 15 | 11.241 | dB | ss_n40C_1v62 | 11.241 | 13.634 | met on the schematic |
| trimmed conversion gain at 5 GHz, 100 MHz IF | at least 10, at most 15 | 14.287 | dB | ff_n40C_1v98 | 13.252 | 14.287 | met on the schematic |
| trimmed conversion gain of the model from 3 to 5 GHz in 100 MHz steps | at least 10, at most 15 |  | dB |  |  |  | not measured |
| gain at 4 GHz where the trim procedure lands when it runs on the model | at least 11.5, at most 13.5 |  | dB |  |  |  | not measured |
| model against transistors, trimmed conversion gain at 4 GHz, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| LNA noise figure from 3 to 5 GHz by .noise, worst over every trim code, source at 290 K | at most 7 | 9 | dB | ss_085C_1v62 | 5.395 | 9 | missed on the schematic |
| share of process and mismatch samples at 1.62 V and 85 C for which some trim code brings the LNA gain at 4 GHz within 1 dB of its typical value at code 8, with S11 at most -7 dB | at least 0.96 | 1 |  | tt_027C_1v80 temp=85 vdd=1.62, mean of 50 samples | 1 | 1 | met on the schematic |
| bias start-up after a 10 us supply ramp, from the end of the ramp | at most 2 | 1.8321 | us | ss_n40C_1v62 | 0 | 1.8321 | met on the schematic |
| supply power with the LO running, at the highest trim code | at most 30 | 16.866 | mW | tt_027C_1v80 | 16.866 | 16.866 | met on the schematic |
| conversion gain at 4 GHz, 100 MHz IF, code 8, typical corner | at least 10, at most 15 | 13.246 | dB | tt_027C_1v80 | 13.246 | 13.246 | met on the schematic |
| conversion gain at 4 GHz, 100 MHz IF, code 8, every corner | at least 6, at most 20 | 9.7069 | dB | ss_n40C_1v62 | 9.7069 | 15.915 | met on the schematic |
| least Edwards-Sinsky stability factor of the LNA from 0.1 to 20 GHz at codes 0, 7, 8 and 15 | at least 1 | 1.0892 |  | ss_n40C_1v62 | 1.0892 | 1.105 | met on the schematic |
| chain IIP3 referred to the RF port, two tones, schematic, typical | at least -15 | 3.616 | dBm | tt_027C_1v80 | 3.616 | 3.616 | met on the schematic (stretch) |
| double-sideband chain noise figure, an estimate from .noise | at most 12 | 18.284 | dB | tt_027C_1v80 | 18.284 | 18.284 | missed on the schematic (stretch) |
