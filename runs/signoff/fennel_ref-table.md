| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at mid code (16), typical corner, 3.3 V, 27 C | at least 1.17, at most 1.23 | 1.2097 | V | typ | 1.2097 | 1.2097 | met on the schematic |
| VREF at mid code (16) at every corner, its own supply and temperature | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Box TC after one-point trim, -40 to 125 C, 3.3 V, extracted core | at most 30 | 5.194 | ppm/C | typ vdd=3.3 | 3.284 | 5.194 | met on the schematic |
| VREF at 25 C after one-point trim, error from the trim target, 40 mismatch samples at each corner | at least -0.3, at most 0.3 | -0.2093 | % | slow temp=25 sample 9 | -0.2093 | 0.2004 | met on the schematic |
| Slow corner, 2.5 V, -40 C: each mismatch sample starts and lies within 2 mV of its 3.3 V value | at most 2 | 0.022 | mV | slow sample 28 | 0.015 | 0.022 | met on the schematic |
| PSRR at 1 kHz, 10 pF load, extracted core | at least 55 | 61.42 | dB | fast | 61.42 | 79.12 | met on the schematic |
| Loop phase margin at every corner and both temperature ends | at least 50 | 68.91 | deg | slow temp=-40 | 68.91 | 78.65 | met on the schematic |
| Settling to within 0.1% of final, from the start of a 10 us supply ramp | at most 50 | 41.466 | us | slow | 36.473 | 41.466 | met on the schematic |
| Supply current from VDD at typical, 3.3 V, 27 C | at most 33 | 27.518 | uA | typ | 27.518 | 27.518 | met on the schematic |
| Verilog-A model against the transistors, VREF over -40 to 125 C | at most 1 | 0.2176 | mV | slow | 0.1605 | 0.2176 | met on the schematic |
| Self-checking bench of the trim logic around the model: failed checks | at most 0 | 0 |  | typ | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| Trim logic through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 59.527 | ns | typ | 59.527 | 59.527 | met |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 0.1865 | ns | typ | 0.1865 | 0.1865 | met |
| PSRR at 100 kHz | at least 40 | 41.2 | dB | slow | 41.2 | 47.63 | met on the schematic (stretch) |
| Box TC after trim at the typical corner | at most 15 | 5.194 | ppm/C | typ vdd=3.3 | 5.194 | 5.194 | met on the schematic (stretch) |
| Design review L2: current that the start-up injects into the loop after settling | at most 10 | 0.071808 | nA | fast | 0.0022018 | 0.071808 | met on the schematic |
| Design review L2: current that the start-up draws from VDD after settling | at most 10 | 8.8165 | nA | slow | 8.2256 | 8.8165 | met on the schematic |
| Design review O2: change of I_Z from -40 to 125 C | at least -5, at most 5 | -2.95 | % | typ vdd=3.3 | -2.95 | -2.87 | met on the schematic |
| Second review, cases 2 and 3: VREF after a 1 ms supply ramp from zero | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Second review, case 3: VREF after VDD sags to 1 V for 100 us | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Design review L3, second review case 4: VREF with VDDD at 0 V, from the code-16 value | at most 1 | 0 | mV | typ | 0 | 0 | met on the schematic |
| Design review L3: VREF before a late VDDD arrives, from the code-16 value | at most 1 | 0.009 | mV | fast | 0.003 | 0.009 | met on the schematic |
| Review C8: VDDD and code 5 rising 80 us after VDD, excursion outside the band from code 16 to code 5, in steps | at most 1 | 0.85408 |  | fast | 0.42502 | 0.85408 | met on the schematic |
| Review C8: VDDD lost after trim, VREF from the trimmed value (the shifters hold the code) | at most 1 | 0 | mV | typ | 0 | 0 | met on the schematic |
| Design review L4: excursion of VREF outside the band of a code step 15 to 16, in steps | at most 1 | 0.073529 |  | fast | 0.036446 | 0.073529 | met on the schematic |
| Review C7: VREF at code 0 from the code-16 value | at most -3 | -4.6299 | % | slow | -7.9874 | -4.6299 | met on the schematic |
| Review C7: VREF at code 31 from the code-16 value | at least 3 | 5.0343 | % | slow | 5.0343 | 8.7295 | met on the schematic |
| Review C11: R_nl's current over I_Z at -40 and 125 C, the larger magnitude | at most 10 | 7.78 | % | fast vdd=3.3 | 7.42 | 7.78 | met on the schematic |
| Trim register in Icarus driving the transistor macro: reset to 16, load 31 and 0; largest VREF error from the same codes driven by sources, in steps | at most 0.5 | 0 |  | typ | 0 | 0 | met on the schematic |
| Review C2: peak VREF during the start on 1 us and 10 us supply ramps | at most 1.26 | 1.4997 | V | fast | 1.3822 | 1.4997 | missed on the schematic |
| Review C2: peak VREF during the start on a 1 ms supply ramp | at most 1.26 | 1.6657 | V | slow | 1.2347 | 1.6657 | missed on the schematic |
| Review C3: VREF after a 1 ms supply ramp from zero, mismatch samples at the slow corner | at least 1.14, at most 1.26 | 1.2141 | V | slow sample 5 | 1.2105 | 1.2141 | met on the schematic |
| Q3's current per volt of VDD, from the model bench's amplifier run; the cascoded copy moves it well under 0.5 % from 2.5 to 3.6 V (doc/architecture.rst, section 4) | at least -4545, at most 4545 | 937.14 | ppm/V | slow | 903.13 | 937.14 | met on the schematic |
