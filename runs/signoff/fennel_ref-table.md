Written by `signoff run signoff/fennel_ref.toml` (spec/table.md) in the clean-clone run of .ci/run recorded in runs/signoff/ci-local.txt; copied here unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at mid code (16), typical corner, 3.3 V, 27 C | at least 1.17, at most 1.23 | 1.2097 | V | typ | 1.2097 | 1.2097 | met on the schematic |
| VREF at mid code (16) at every corner, its own supply and temperature | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Box TC after one-point trim, -40 to 125 C, 3.3 V, extracted core | at most 30 | 5.194 | ppm/C | typ vdd=3.3 | 3.284 | 5.194 | met on the schematic |
| VREF at 25 C after one-point trim, error from the trim target, 40 mismatch samples at each corner | at least -0.3, at most 0.3 |  | % |  |  |  | not measured |
| Slow corner, 2.5 V, -40 C: each mismatch sample starts and lies within 2 mV of its 3.3 V value | at most 2 |  | mV |  |  |  | not measured |
| PSRR at 1 kHz, 10 pF load, extracted core | at least 55 | 61.42 | dB | fast | 61.42 | 79.12 | met on the schematic |
| Loop phase margin at every corner and both temperature ends | at least 50 | 68.91 | deg | slow temp=-40 | 68.91 | 78.65 | met on the schematic |
| Settling to within 0.1% of final, from the start of a 10 us supply ramp | at most 50 | 39.457 | us | fast | 32.509 | 39.457 | met on the schematic |
| Supply current from VDD at typical, 3.3 V, 27 C | at most 33 | 27.518 | uA | typ | 27.518 | 27.518 | met on the schematic |
| Verilog-A model against the transistors, VREF over -40 to 125 C | at most 1 |  | mV |  |  |  | not measured |
| Self-checking bench of the trim logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Trim logic through the stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| PSRR at 100 kHz | at least 40 | 41.2 | dB | slow | 41.2 | 47.63 | met on the schematic (stretch) |
| Box TC after trim at the typical corner | at most 15 | 5.194 | ppm/C | typ vdd=3.3 | 5.194 | 5.194 | met on the schematic (stretch) |
| Design review L2: current that the start-up injects into the loop after settling | at most 10 | 0.071801 | nA | fast | 0.0021991 | 0.071801 | met on the schematic |
| Design review L2: current that the start-up draws from VDD after settling | at most 10 | 8.816 | nA | slow | 8.2258 | 8.816 | met on the schematic |
| Design review O2: change of I_Z from -40 to 125 C | at least -5, at most 5 | -2.95 | % | typ vdd=3.3 | -2.95 | -2.87 | met on the schematic |
| Second review, cases 2 and 3: VREF after a 1 ms supply ramp from zero | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Second review, case 3: VREF after VDD sags to 1 V for 100 us | at least 1.14, at most 1.26 | 1.2136 | V | slow | 1.206 | 1.2136 | met on the schematic |
| Design review L3, second review case 4: VREF with VDDD at 0 V, from the code-16 value | at most 1 | 0 | mV | typ | 0 | 0 | met on the schematic |
| Design review L3: VREF before a late VDDD arrives, from the code-16 value | at most 1 | 0.01 | mV | fast | 0.003 | 0.01 | met on the schematic |
| Review C8: VDDD and code 5 rising 80 us after VDD, excursion outside the band from code 16 to code 5, in steps | at most 1 | 0.863 |  | fast | 0.42781 | 0.863 | met on the schematic |
| Review C8: VDDD lost after trim, VREF from the trimmed value (the shifters hold the code) | at most 1 | 0 | mV | typ | 0 | 0 | met on the schematic |
| Design review L4: excursion of VREF outside the band of a code step 15 to 16, in steps | at most 1 | 0.074149 |  | fast | 0.036712 | 0.074149 | met on the schematic |
| Review C7: VREF at code 0 from the code-16 value | at most -3 | -4.6299 | % | slow | -7.9874 | -4.6299 | met on the schematic |
| Review C7: VREF at code 31 from the code-16 value | at least 3 | 5.0343 | % | slow | 5.0343 | 8.7295 | met on the schematic |
| Review C11: R_nl's current over I_Z at -40 and 125 C, the larger magnitude | at most 10 | 7.78 | % | fast vdd=3.3 | 7.42 | 7.78 | met on the schematic |
| Review C2: peak VREF during the start on 1 us and 10 us supply ramps | at most 1.26 | 2.0085 | V | slow | 1.3769 | 2.0085 | missed on the schematic |
| Review C2: peak VREF during the start on a 1 ms supply ramp | at most 1.26 | 1.6672 | V | slow | 1.2342 | 1.6672 | missed on the schematic |
| Review C3: VREF after a 1 ms supply ramp from zero, mismatch samples at the slow corner | at least 1.14, at most 1.26 | 1.2141 | V | slow sample 5 | 1.2105 | 1.2141 | met on the schematic |
