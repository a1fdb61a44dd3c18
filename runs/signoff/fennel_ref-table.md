| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at mid code (16), typical corner, 3.3 V, 27 C | at least 1.17, at most 1.23 | 1.2097 | V | typ | 1.2097 | 1.2097 | met on the schematic |
| VREF at mid code (16) at every corner, its own supply and temperature | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Box TC after one-point trim, -40 to 125 C, 3.3 V, extracted core | at most 30 | 5.194 | ppm/C | typ vdd=3.3 | 3.284 | 5.194 | met on the schematic |
| VREF at 25 C after one-point trim, error from the trim target, 40 mismatch samples at each corner | at least -0.3, at most 0.3 | -0.203 | % | fast temp=25 sample 18 | -0.203 | 0.2027 | met on the schematic |
| Slow corner, 2.5 V, -40 C: each mismatch sample starts and lies within 2 mV of its 3.3 V value | at most 2 | 0.023 | mV | slow sample 32 | 0.015 | 0.023 | met on the schematic |
| PSRR at 1 kHz, 10 pF load, extracted core | at least 55 | 61.42 | dB | fast | 61.42 | 79.82 | met on the schematic |
| Loop phase margin at every corner and both temperature ends | at least 50 | 70.06 | deg | slow temp=-40 | 70.06 | 79.55 | met on the schematic |
| Settling to within 0.1% of final, from the start of a 10 us supply ramp | at most 50 | 40.734 | us | slow | 32.017 | 40.734 | met on the schematic |
| Supply current from VDD at typical, 3.3 V, 27 C | at most 33 | 27.518 | uA | typ | 27.518 | 27.518 | met on the schematic |
| Verilog-A model against the transistors, VREF over -40 to 125 C | at most 1 | 0.2176 | mV | slow | 0.1605 | 0.2176 | met on the schematic |
| Self-checking bench of the trim logic around the model: failed checks | at most 0 | 0 |  | typ | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| Trim logic through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 59.527 | ns | typ | 59.527 | 59.527 | met |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 0.1865 | ns | typ | 0.1865 | 0.1865 | met |
| PSRR at 100 kHz | at least 40 | 42.51 | dB | slow | 42.51 | 50.5 | met on the schematic (stretch) |
| Box TC after trim at the typical corner | at most 15 | 5.194 | ppm/C | typ vdd=3.3 | 5.194 | 5.194 | met on the schematic (stretch) |
| Design review D7: settling to within 0.1 % after a 10 us ramp to 2.5 V at 125 C, the worst point of make corners at 2.5 V, at each corner's process and passives | at most 50 | 52.586 | us | slow temp=125 vdd=2.5 | 44.215 | 52.586 | missed on the schematic |
| Settling to within 0.1 % after a 10 us ramp to 3.3 V at 125 C, where slow devices start slowest above 2.5 V, at each corner's process and passives | at most 50 | 47.455 | us | slow temp=125 vdd=3.3 | 38.27 | 47.455 | met on the schematic |
| Design review L2: current that the start-up injects into the loop after settling | at most 10 | 0.071809 | nA | fast | 0.0022035 | 0.071809 | met on the schematic |
| Design review L2: current that the start-up draws from VDD after settling | at most 10 | 8.819 | nA | slow | 8.2292 | 8.819 | met on the schematic |
| Design review O2: change of I_Z from -40 to 125 C | at least -5, at most 5 | -2.95 | % | typ vdd=3.3 | -2.95 | -2.87 | met on the schematic |
| Second review, cases 2 and 3: VREF after a 1 ms supply ramp from zero | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Second review, case 3: VREF after VDD sags to 1 V for 100 us | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Design review L3, second review case 4: VREF with VDDD at 0 V, from the code-16 value | at most 1 | 0 | mV | typ | 0 | 0 | met on the schematic |
| Design review L3: VREF before a late VDDD arrives, from the code-16 value | at most 1 | 0.009 | mV | fast | 0.003 | 0.009 | met on the schematic |
| Review C8: VDDD and code 5 rising 80 us after VDD, excursion outside the band from code 16 to code 5, in steps | at most 1 | 0.8734 |  | fast | 0.43254 | 0.8734 | met on the schematic |
| Review C8: VDDD lost after trim, VREF from the trimmed value (the shifters hold the code) | at most 1 | 0 | mV | typ | 0 | 0 | met on the schematic |
| Design review L4: excursion of VREF outside the band of a code step 15 to 16, in steps | at most 1 | 0.074292 |  | fast | 0.037776 | 0.074292 | met on the schematic |
| Review C7: VREF at code 0 from the code-16 value | at most -3 | -4.63 | % | slow | -7.9874 | -4.63 | met on the schematic |
| Review C7: VREF at code 31 from the code-16 value | at least 3 | 5.0343 | % | slow | 5.0343 | 8.7296 | met on the schematic |
| Review C11: R_nl's current over I_Z at -40 and 125 C, the larger magnitude | at most 10 | 7.78 | % | fast vdd=3.3 | 7.42 | 7.78 | met on the schematic |
| Trim register in Icarus driving the transistor macro: reset to 16, load 31 and 0; largest VREF error from the same codes driven by sources, in steps | at most 0.5 | 0 |  | typ | 0 | 0 | met on the schematic |
| Review C2: peak VREF during the start on 1 us and 10 us supply ramps | at most 1.26 | 1.4995 | V | fast | 1.3845 | 1.4995 | missed on the schematic |
| Review C2: peak VREF during the start on a 1 ms supply ramp | at most 1.26 | 1.6659 | V | slow | 1.235 | 1.6659 | missed on the schematic |
| Review C3: VREF after a 1 ms supply ramp from zero, mismatch samples at the slow corner | at least 1.14, at most 1.26 | 1.2224 | V | slow sample 5 | 1.2047 | 1.2224 | met on the schematic |
| Q3's current per volt of VDD, from the model bench's amplifier run; the cascoded copy moves it well under 0.5 % from 2.5 to 3.6 V (doc/architecture.rst, section 4) | at least -4545, at most 4545 | 937.14 | ppm/V | slow | 903.13 | 937.14 | met on the schematic |
| Design review D3: recovery of VREF to within 0.1 % after VDD dips to 0 V for 5 us | at most 100 | 21.781 | us | slow | 20.187 | 21.781 | met on the schematic |
| Design review D3: recovery of VREF to within 0.1 % after VDD dips to 0.7 V for 5 us | at most 100 | 15.195 | us | slow | 12.587 | 15.195 | met on the schematic |
| Design review D3: recovery of VREF to within 0.1 % after VDD dips to 1.5 V for 5 us | at most 100 | 9.4568 | us | slow | 8.5159 | 9.4568 | met on the schematic |
| Design review D3: recovery of VREF to within 0.1 % after a 10 us short to ground through 10 Ohm | at most 100 | 28.549 | us | slow | 15.46 | 28.549 | met on the schematic |
