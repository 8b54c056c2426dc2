// bandgap: Verilog-A model of the extracted block, written by python -m pigment_ring veriloga
// (make veriloga) from build/signoff/bandgap/spec/values.csv and the runs in build/veriloga.
// Do not edit: run the generator again.
// Fit: Vref over -20..85 C and 1.62..1.98 V at tt within 0.016 mV of its runs.
// Sign-off figures (worst over the run's corners and points; Vref at tt, 27 C, 1.8 V):
//   vref_typical 741.75 mV
//   supply_current 7.969 uA at ff temp=85 vdd=1.98
//   tc_box 34.36 ppm/C at fs vdd=1.62
//   line_regulation 0.656 mV/V at fs temp=85
//   noise 275.2 uVrms at sf temp=85 vdd=1.98
//   psrr_1khz 49.03 dB at sf temp=-20 vdd=1.62
//   settle_ramp_1us 25.06 us at sf temp=-20 vdd=1.62
//   settle_ramp_1ms 30.53 us at sf temp=-20 vdd=1.62

`include "constants.vams"
`include "disciplines.vams"

module bandgap(VDD, VSS, VREF, IPTAT, VBIASU, VBIASL);
inout VDD, VSS, VREF, IPTAT, VBIASU, VBIASL;
electrical VDD, VSS, VREF, IPTAT, VBIASU, VBIASL, src, nz;
parameter real v0 = 7.417447730e-01;
parameter real v_t = -1.456716196e-05;
parameter real v_t2 = -3.710810902e-07;
parameter real v_v = 2.713871409e-04;
parameter real v_tv = 1.172776308e-06;
parameter real idd0 = 7.730971674e-06;
parameter real idd_t = 3.048188848e-09;
parameter real idd_v = -1.706722189e-08;
parameter real iptat0 = 4.236400672e-07;
parameter real iptat_t = 1.402890386e-09;
parameter real rout = 3.719243127e+05;
parameter real cf = 1.139554566e-11;
parameter real cc = 5.485666457e-13;
parameter real sw = 1.439133437e-12;
parameter real kf = 1.987815274e-09;
parameter real cn = 1.639446997e-06;
parameter real vbu = 1.030886;
parameter real vbl = 0.404504;
real dt, dv, ip;

analog begin
    dt = $temperature - `P_CELSIUS0 - 27.0;
    dv = V(VDD, VSS) - 1.8;
    ip = iptat0 + iptat_t * dt;
    // Vref source behind the output resistance and the filter
    // noise currents into 1 Ohm and cn: a voltage with its own pole
    I(nz, VSS) <+ V(nz, VSS) + cn * ddt(V(nz, VSS));
    I(nz, VSS) <+ white_noise(sw, "white") + flicker_noise(kf, 1.0, "flicker");
    V(src, VSS) <+ v0 + v_t * dt + v_t2 * dt * dt + v_v * dv + v_tv * dt * dv + V(nz, VSS);
    I(src, VREF) <+ V(src, VREF) / rout;
    // the filter, cc of it from VDD: the supply ripple reaching Vref
    I(VREF, VSS) <+ (cf - cc) * ddt(V(VREF, VSS));
    I(VDD, VREF) <+ cc * ddt(V(VDD, VREF));
    // supply current, IPTAT's share sourced into its load
    I(VDD, VSS) <+ idd0 + idd_t * dt + idd_v * dv - ip;
    I(VDD, IPTAT) <+ ip;
    // test ports held weakly at their working values
    I(VBIASU, VSS) <+ (V(VBIASU, VSS) - (V(VDD, VSS) - 1.8 + vbu)) / 1e6;
    I(VBIASL, VSS) <+ (V(VBIASL, VSS) - vbl) / 1e6;
end

endmodule
