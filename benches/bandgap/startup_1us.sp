* startup_1us: settling of the bandgap after a 1 us VDD ramp (row settle_ramp_1us)
*
* What: VDD a ramp from 0 V to {vdd} in 1 us, every node from 0 V (uic); VREF unloaded, IPTAT into a
*   diode-connected NMOS bench load (nfet_01v8, 2/1 um). The zero-current state is held as the paper describes it
*   (section 2): a bench switch (on 1 kOhm, off 1 TOhm) ties the test ports VBIASU and VBIASL to VDD until the ramp
*   ends, then opens; from there the block's own start-up must bring the core up.
* Points: every corner at -20 / 27 / 85 C and VDD 1.62 / 1.8 / 1.98 V (the row's `at`).
* Run: .tran to the ramp's end + 200 us (the .tran line and t_ramp hold the ramp in numbers: .control reads no
*   parameters), largest step 500 ns.
* Figure (architecture section 1, Settling): the final value is V(VREF) at the ramp's end + 200 us (the run's last
*   point); settle_us is the time from the ramp's end until V(VREF) enters and stays within +-1 % of that final
*   value, the entry taken between the last point outside and the next by linear interpolation of the deviation
*   (0 if inside from the ramp's end on). If the final value lies outside 675..825 mV (the block did not start),
*   the bench prints the window length, settle_us = 200, and so it does when V(VREF) enters only at the last point.
* rshunt: 1 TOhm from every node to ground (0.76 pA at Vref, a millionth of the core's currents), a simulator aid
*   (100 TOhm was too weak at fs, -20 C, 1.98 V): without it the 1 ms ramp at ff,
*   -20 C, 1.98 V ran into a false solution with the node vb at 3.09 V, above VDD, and never started (the design
*   after commit e475af3, 2026-12-25)
* method=gear and reltol=1e-4, simulator aids: with the trapezoidal rule the 1 ms ramp at sf, 27 C, 1.98 V, and
*   with gear at the default reltol the 1 ms ramp at fs, -20 C, 1.8 V with +5 mV forced at the amplifier
*   (benches/bandgap/startup_offset.py), threw a node of the core kilovolts away (va at -1.1 MV, vb at -3.6 kV),
*   where the kit's res_xhigh_po body turns to a negative resistance and holds it; each started in 29 to 39 us
*   with either aid (doc/bandgap.md, What the simulator did on the way)
.title bandgap start-up bench, 1 us ramp
.options klu rshunt=1e12 method=gear reltol=1e-4
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
.param tramp=1u

VDD vdd 0 pwl(0 0 {tramp} {vdd})
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
* the bench switch: closed (control 1 V) until the ramp ends, open after
VHOLD hold 0 pwl(0 1 {tramp} 1 {tramp+1n} 0)
SHOLDU vbu vdd hold 0 hold_switch
SHOLDL vbl vdd hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=1k roff=1e12)

.control
set num_threads=1
tran 20n 201u 0 500n uic
let t = time
let vr = v(vref)
let t_ramp = 1u
* figures: begin (tests/test_bandgap_benches.py runs these lines on made-up waveforms)
let n = length(vr)
let vfin = vr[n - 1]
let ok = (vfin ge 0.675) and (vfin le 0.825)
let vref_fin = ok * vfin + (1 - ok)
let dev = abs(vr / vref_fin - 1)
* the last point at or after the ramp's end that lies outside the band (-1 if none)
let after = t ge (t_ramp - 1e-12)
let outside = dev gt 0.01
let last_out = vecmax(after * outside * (vector(n) + 1)) - 1
let settle = 0
if last_out ge 0
  if last_out lt n - 2
    let j = last_out
    let t_in = t[j] + (dev[j] - 0.01) / (dev[j] - dev[j + 1]) * (t[j + 1] - t[j])
    let settle = (t_in - t_ramp) * 1e6
  else
    let settle = 200
  end
end
let settle_us = ok * settle + (1 - ok) * 200
* figures: end
print settle_us
let vref_final_mv = vfin * 1000
print vref_final_mv
.endc
.end
