| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at tt and 27 C, 750 mV +- 30 mV, over VDD 1.62 to 1.98 V | at least 720, at most 780 | 741.72 | mV | tt temp=27 vdd=1.62 | 741.72 | 741.81 | met |
| box-method temperature coefficient over -20 to 85 C (the bench sweeps temperature) | at most 40 | 34.57 | ppm/C | fs vdd=1.62 | 25.053 | 34.57 | met |
| simulated slope of dVBE(Q1,Q2) against (k/q) ln(kN), kN = 10, over -20 to 85 C | at most 5 | 1.4537 | % | sf vdd=1.62 | 1.4287 | 1.4537 | met |
| Vref change over VDD 1.62 to 1.98 V divided by 0.36 V (the bench sweeps VDD) | at most 5 | 0.7032 | mV/V | fs temp=85 | 0.20553 | 0.7032 | met |
| current drawn from VDD, settled, with the IPTAT output sunk into its bench load | at most 10 | 7.9679 | uA | ff temp=85 vdd=1.98 | 7.4874 | 7.9679 | met |
| Vref noise integrated from 10 Hz to 100 kHz (.noise) | at most 80 | 270.67 | uVrms | sf temp=85 vdd=1.98 | 197.1 | 270.67 | missed |
| time from the end of a 1 us supply ramp until Vref stays within 1% of its final value, from the zero-current state (bias gates at VDD until the ramp ends) | at most 50 | 22.308 | us | fs temp=85 vdd=1.98 | 4.15 | 22.308 | met |
| time from the end of a 1 ms supply ramp until Vref stays within 1% of its final value, from the zero-current state (bias gates at VDD until the ramp ends) | at most 50 | 25.044 | us | fs temp=85 vdd=1.98 | 21.168 | 25.044 | met |
| settle_ramp_1us with resistors and capacitors high (the filter slowest) at slow transistors, cold and at the lowest supply | at most 50 | 21.819 | us | ss_rc_high temp=-20 vdd=1.62 | 18.008 | 21.819 | met |
| settle_ramp_1ms with resistors and capacitors high (the filter slowest) at slow transistors, cold and at the lowest supply | at most 50 | 29.44 | us | sf_rc_high temp=27 vdd=1.62 | 27.466 | 29.44 | met |
| supply_current with resistors and capacitors low (every current up) at fast transistors, hot and at the highest supply | at most 10 | 9.304 | uA | ff_rc_low temp=85 vdd=1.98 | 9.054 | 9.304 | met |
| Monte Carlo sigma of Vref over its mean, 40 fixed-seed samples (500 through make mc) | at most 0.01 | 0.013184 | ratio | tt, sigma/mean of 40 samples | 0.013184 | 0.013184 | missed (stretch) |
| rejection of a VDD ripple at 1 kHz | at least 50 | 53.012 | dB | fs temp=85 vdd=1.98 | 53.012 | 59.407 | met (stretch) |
| drawn area of the whole block, 0.03 mm2 | at most 30000 | 43136 | um2 | the bounding box of bandgap | 43136 | 43136 | missed (stretch) |
| lowest VDD at which Vref stays within 1% of its value at 1.8 V | at most 1.5 | 1.38 | V | sf temp=-20 | 1.15 | 1.38 | met (stretch) |
| phase margin of the main loop, broken at the amplifier's output | at least 45 | 57.926 | deg | sf temp=-20 vdd=1.98 | 57.926 | 69.337 | met |
| gain margin of the main loop | at least 10 | 12.321 | dB | sf temp=-20 vdd=1.98 | 12.321 | 15.417 | met |
| phase margin of the PTAT loop, broken at its output gate | at least 45 | 51.319 | deg | sf temp=-20 vdd=1.62 | 51.319 | 55.846 | met |
| gain margin of the PTAT loop | at least 10 | 23.349 | dB | sf temp=-20 vdd=1.62 | 23.349 | 25.186 | met |
| settling to 1 % when the supply returns in 1 us after a power-off | at most 50 | 23.887 | us | ss temp=-20 toff=20u vdd=1.62 | 18.371 | 23.887 | met |
| settling to 1 % when the supply returns in 1 ms after a power-off | at most 50 | 0 | us | tt temp=-20 toff=5u vdd=1.62 | 0 | 0 | met |
| restart_1us with resistors and capacitors high | at most 50 | 28.672 | us | ss_rc_high temp=-20 toff=20u vdd=1.62 | 24.444 | 28.672 | met |
| restart_1ms with resistors and capacitors high | at most 50 | 0 | us | ss_rc_high temp=-20 toff=5u vdd=1.62 | 0 | 0 | met |
| Vref of the Verilog-A model against the extracted block, over temperature at 1.8 V | at most 0.5 | 0.013024 | mV | tt temp=85 vdd=1.8 | 0.0041024 | 0.013024 | met |
| supply current of the Verilog-A model against the extracted block | at most 2 | 0.44873 | % | tt temp=85 vdd=1.8 | 0.33369 | 0.44873 | met |
| IPTAT of the Verilog-A model against the extracted block | at most 2 | 0.11375 | % | tt temp=-20 vdd=1.8 | 0.00034781 | 0.11375 | met |
| noise density at 1 kHz of the Verilog-A model against the extracted block | at most 10 | 1.4663 | % | tt temp=27 vdd=1.8 | 1.4663 | 1.4663 | met |
| rejection of a 1 kHz VDD ripple by the Verilog-A model against the extracted block | at most 3 | 0.10964 | dB | tt temp=27 vdd=1.8 | 0.10964 | 0.10964 | met |
