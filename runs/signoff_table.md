| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at the RF port from 3 to 5 GHz, worst over every trim code | at most -7 | -7.888 | dB | ff_n40C_1v98 | -14.764 | -7.888 | met on the schematic |
| trimmed conversion gain at 3 GHz, 100 MHz IF | at least 10, at most 15 | 13.691 | dB | tt_027C_1v80 | 13.44 | 13.691 | met on the schematic |
| trimmed conversion gain at 4 GHz, 100 MHz IF | at least 10, at most 15 | 13.109 | dB | ss_n40C_1v62 | 12.507 | 13.109 | met on the schematic |
| trimmed conversion gain at 5 GHz, 100 MHz IF | at least 10, at most 15 | 11.263 | dB | ss_085C_1v62 | 11.263 | 13.108 | met on the schematic |
| trimmed conversion gain of the model from 3 to 5 GHz in 100 MHz steps | at least 10, at most 15 | 13.495 | dB | ff_n40C_1v98 | 11.797 | 13.495 | met on the schematic |
| gain at 4 GHz where the trim procedure lands when it runs on the model | at least 11.5, at most 13.5 | 12.561 | dB | ss_085C_1v62 | 12.482 | 12.561 | met on the schematic |
| model against transistors, trimmed conversion gain at 4 GHz, magnitude of the difference | at most 1 | 0.0262 | dB | ss_n40C_1v62 | 0.002 | 0.0262 | met on the schematic |
| LNA noise figure from 3 to 5 GHz by .noise, worst over every trim code, source at 290 K | at most 7 | 5.666 | dB | ss_085C_1v62 | 4.308 | 5.666 | met on the schematic |
| share of process and mismatch samples at 1.62 V and 85 C for which some trim code brings the LNA gain at 4 GHz within 1 dB of its typical value at code 8, with S11 at most -7 dB | at least 0.96 | 1 |  | tt_027C_1v80 temp=85 vdd=1.62, mean of 50 samples | 1 | 1 | met on the schematic |
| bias start-up after a 10 us supply ramp, from the end of the ramp | at most 2 | 0 | us | tt_027C_1v80 | 0 | 0 | met on the schematic |
| supply power with the LO running, at the highest trim code | at most 30 | 24.077 | mW | tt_027C_1v80 | 24.077 | 24.077 | met on the schematic |
| conversion gain at 4 GHz, 100 MHz IF, code 8, typical corner | at least 10, at most 15 | 12.312 | dB | tt_027C_1v80 | 12.312 | 12.312 | met on the schematic |
| conversion gain at 4 GHz, 100 MHz IF, code 8, every corner | at least 6, at most 20 | 11.816 | dB | ss_085C_1v62 | 11.816 | 12.956 | met on the schematic |
| least Edwards-Sinsky stability factor of the LNA from 0.1 to 20 GHz at codes 0, 7, 8 and 15 | at least 1 | 1.1211 |  | ss_n40C_1v62 | 1.1211 | 1.1585 | met on the schematic |
| chain IIP3 referred to the RF port, two tones, schematic, typical | at least -15 | -11.052 | dBm | tt_027C_1v80 | -11.052 | -11.052 | met on the schematic (stretch) |
| double-sideband chain noise figure, an estimate from .noise | at most 12 | 14.692 | dB | tt_027C_1v80 | 14.692 | 14.692 | missed on the schematic (stretch) |
| chain gain at 4 GHz, code 8, on the corner's process at 27 C and 1.8 V | at least 11.3, at most 14 | 11.881 | dB | ss_085C_1v62 | 11.881 | 12.725 | met on the schematic |
| chain gain at 4 GHz, code 8, at the corner's own supply and temperature, where the trim landing must still hold 1 dB | at least 10, at most 15.5 | 11.816 | dB | ss_085C_1v62 | 11.816 | 12.956 | met on the schematic |
| trimmed gain at 4 GHz at the corner against the gain at the test conditions, code held | at least -0.8, at most 0.8 | 0.5322 | dB | ss_n40C_1v62 | -0.0706 | 0.5322 | met on the schematic |
| bias start-up after a 10 us supply ramp, from the end of the ramp | at most 1 | 0 | us | tt_027C_1v80 | 0 | 0 | met on the schematic |
| LNA noise figure from 3 to 5 GHz, every code, with the gate poly of lna_core and trim_dac in series with each gate | at most 7 | 5.95 | dB | ss_085C_1v62 | 4.508 | 5.95 | met on the schematic |
| LNA gain from 3 to 5 GHz against its 4 GHz value, worst code | at most 0.75 | 0.895 | dB | ss_n40C_1v62 | 0.736 | 0.895 | missed on the schematic |
| least step of the 16-code gain law at 3, 4 and 5 GHz, which must be positive | at least 0 | 0.2007 | dB | ss_n40C_1v62 | 0.2007 | 0.2156 | met on the schematic |
| largest step of the 16-code gain law at 3, 4 and 5 GHz | at most 0.3 | 0.2892 | dB | tt_027C_1v80 | 0.2764 | 0.2892 | met on the schematic |
| largest departure of the gain law from (W0 + code)/(W0 + 15) at 3, 4 and 5 GHz | at most 0.2 | 0.1911 | dB | ff_n40C_1v98 | 0.1007 | 0.1911 | met on the schematic |
| gain at code 0 against code 8, 4 GHz | at most -2 | -2.0625 | dB | ss_n40C_1v62 | -2.1461 | -2.0625 | met on the schematic |
| gain at code 15 against code 8, 4 GHz | at least 1.5 | 1.5469 | dB | ss_n40C_1v62 | 1.5469 | 1.6962 | met on the schematic |
| M1 drain voltage under the cascodes, every trim pin high | at least 0.65 | 0.67022 | V | ss_n40C_1v62 | 0.67022 | 1.0602 | met on the schematic |
| M1 Vds - Vdsat | at least 0.1 | 0.5362 | V | ss_085C_1v62 | 0.5362 | 0.97704 | met on the schematic |
| steering cascode Vds - Vdsat, with RL's drop | at least 0.1 | 0.60209 | V | ss_085C_1v62 | 0.60209 | 0.74049 | met on the schematic |
| least mixer tail Vds over one cycle of the lo | at least 0.2 | 0.24599 | V | ss_n40C_1v62 | 0.24599 | 0.51583 | met on the schematic |
| least RF pair Vds - Vdsat over one cycle of the lo | at least 0.1 | 0.17938 | V | ss_085C_1v62 | 0.17938 | 0.36423 | met on the schematic |
| IF output common mode below vdd with the lo running | at most 0.4 | 0.30723 | V | ss_085C_1v62 | 0.21914 | 0.30723 | met on the schematic |
| quad gate common mode below vdd with the lo running | at least 0.25, at most 0.35 | 0.25359 | V | ss_n40C_1v62 | 0.25359 | 0.28341 | met on the schematic |
| least step of the 16-code gain law at 3, 4 and 5 GHz in every mismatch sample | at least 0 | 0.1856 | dB | tt_027C_1v80 sample 9 | 0.1856 | 0.2161 | met on the schematic |
| DC difference of the IF outputs with the lo running and no RF, mean and 3 sigma of the mismatch samples; 10 mV is about 4% of the IF amplitude at -15 dBm in | at least -10, at most 10 | -5.9069 | mV | tt_027C_1v80, 3sigma of 20 samples | -5.9069 | 5.3214 | met on the schematic |
| bias current to the LNA, sigma over mean of the mismatch samples | at most 0.03 | 0.015826 |  | tt_027C_1v80, sigma/mean of 20 samples | 0.015826 | 0.015826 | met |
| bias current to the mixer's RF pair, sigma over mean of the mismatch samples | at most 0.03 | 0.012727 |  | tt_027C_1v80, sigma/mean of 20 samples | 0.012727 | 0.012727 | met |
