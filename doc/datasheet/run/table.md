| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at tt and 27 C, 750 mV +- 30 mV, over VDD 1.62 to 1.98 V | at least 720, at most 780 | 741.7 | mV | tt temp=27 vdd=1.62 | 741.7 | 741.79 | met |
| box-method temperature coefficient over -20 to 85 C (the bench sweeps temperature) | at most 40 | 34.358 | ppm/C | fs vdd=1.62 | 25.129 | 34.358 | met |
| simulated slope of dVBE(Q1,Q2) against (k/q) ln(kN), kN = 10, over -20 to 85 C | at most 5 | 1.4545 | % | sf vdd=1.62 | 1.4278 | 1.4545 | met |
| Vref change over VDD 1.62 to 1.98 V divided by 0.36 V (the bench sweeps VDD) | at most 5 | 0.656 | mV/V | fs temp=85 | 0.20707 | 0.656 | met |
| current drawn from VDD, settled, with the IPTAT output sunk into its bench load | at most 10 | 7.9685 | uA | ff temp=85 vdd=1.98 | 7.4886 | 7.9685 | met |
| Vref noise integrated from 10 Hz to 100 kHz (.noise) | at most 80 | 275.22 | uVrms | sf temp=85 vdd=1.98 | 200.5 | 275.22 | missed |
| time from the end of a 1 us supply ramp until Vref stays within 1% of its final value, from the zero-current state (bias gates at VDD until the ramp ends) | at most 50 | 25.058 | us | sf temp=-20 vdd=1.62 | 3.9843 | 25.058 | met |
| time from the end of a 1 ms supply ramp until Vref stays within 1% of its final value, from the zero-current state (bias gates at VDD until the ramp ends) | at most 50 | 30.526 | us | sf temp=-20 vdd=1.62 | 12.822 | 30.526 | met |
| settle_ramp_1us with resistors and capacitors high (the filter slowest) at slow transistors, cold and at the lowest supply | at most 50 | 29.529 | us | sf_rc_high temp=-20 vdd=1.62 | 26.322 | 29.529 | met |
| settle_ramp_1ms with resistors and capacitors high (the filter slowest) at slow transistors, cold and at the lowest supply | at most 50 | 37.698 | us | sf_rc_high temp=-20 vdd=1.62 | 34.858 | 37.698 | met |
| supply_current with resistors and capacitors low (every current up) at fast transistors, hot and at the highest supply | at most 10 | 9.3047 | uA | ff_rc_low temp=85 vdd=1.98 | 9.0545 | 9.3047 | met |
| Monte Carlo sigma of Vref over its mean, 40 fixed-seed samples (500 through make mc) | at most 0.01 | 0.016291 | ratio | tt, sigma/mean of 40 samples | 0.016291 | 0.016291 | missed (stretch) |
| rejection of a VDD ripple at 1 kHz | at least 50 | 49.027 | dB | sf temp=-20 vdd=1.62 | 49.027 | 58.974 | missed (stretch) |
| drawn area of the whole block, 0.03 mm2 | at most 30000 | 43136 | um2 | the bounding box of bandgap | 43136 | 43136 | missed (stretch) |
| lowest VDD at which Vref stays within 1% of its value at 1.8 V | at most 1.5 | 1.41 | V | sf temp=-20 | 1.15 | 1.41 | met (stretch) |
| phase margin of the main loop, broken at the amplifier's output | at least 45 | 58.069 | deg | sf temp=-20 vdd=1.98 | 58.069 | 69.58 | met |
| gain margin of the main loop | at least 10 | 12.161 | dB | sf temp=-20 vdd=1.98 | 12.161 | 15.334 | met |
| phase margin of the PTAT loop, broken at its output gate | at least 45 | 51.105 | deg | sf temp=-20 vdd=1.62 | 51.105 | 55.854 | met |
| gain margin of the PTAT loop | at least 10 | 23.155 | dB | sf temp=-20 vdd=1.62 | 23.155 | 25.101 | met |
| Vref of the Verilog-A model against the extracted block, over temperature at 1.8 V | at most 0.5 | 0.014631 | mV | tt temp=85 vdd=1.8 | 0.0038951 | 0.014631 | met |
| supply current of the Verilog-A model against the extracted block | at most 2 | 0.45689 | % | tt temp=85 vdd=1.8 | 0.31906 | 0.45689 | met |
| IPTAT of the Verilog-A model against the extracted block | at most 2 | 0.11421 | % | tt temp=-20 vdd=1.8 | 0.00013647 | 0.11421 | met |
| noise density at 1 kHz of the Verilog-A model against the extracted block | at most 10 | 1.4677 | % | tt temp=27 vdd=1.8 | 1.4677 | 1.4677 | met |
| rejection of a 1 kHz VDD ripple by the Verilog-A model against the extracted block | at most 3 | 0.030893 | dB | tt temp=27 vdd=1.8 | 0.030893 | 0.030893 | met |
