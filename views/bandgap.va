// bandgap: Verilog-A model of the extracted block, written by python -m pigment_ring veriloga
// (make veriloga) from build/signoff/bandgap/spec/values.csv and the runs in build/veriloga.
// Do not edit: run the generator again.
// Fit: Vref over -20..85 C and 1.62..1.98 V at tt within 0.015 mV of its runs.
// Sign-off figures (worst over the run's corners and points; Vref at tt, 27 C, 1.8 V):
//   vref_typical 741.77 mV
//   supply_current 7.968 uA at ff temp=85 vdd=1.98
//   tc_box 34.57 ppm/C at fs vdd=1.62
//   line_regulation 0.7032 mV/V at fs temp=85
//   noise 270.7 uVrms at sf temp=85 vdd=1.98
//   psrr_1khz 53.06 dB at fs temp=85 vdd=1.98
//   settle_ramp_1us 25.75 us at sf temp=-20 vdd=1.62
//   settle_ramp_1ms 32.71 us at sf temp=-20 vdd=1.62

`include "constants.vams"
`include "disciplines.vams"

module bandgap(VDD, VSS, VREF, IPTAT, VBIASU, VBIASL);
inout VDD, VSS, VREF, IPTAT, VBIASU, VBIASL;
electrical VDD, VSS, VREF, IPTAT, VBIASU, VBIASL, src, nz;
parameter real v0 = 7.417661161e-01;
parameter real v_t = -1.448090770e-05;
parameter real v_t2 = -3.714428204e-07;
parameter real v_v = 2.610776819e-04;
parameter real v_tv = 1.066957368e-06;
parameter real idd0 = 7.728332518e-06;
parameter real idd_t = 3.064572275e-09;
parameter real idd_v = -4.275468778e-09;
parameter real iptat0 = 4.236343505e-07;
parameter real iptat_t = 1.402897688e-09;
parameter real rout = 3.719308745e+05;
parameter real cf = 1.229326268e-11;
parameter real cc = 5.105457807e-13;
parameter real sw = 1.441185023e-12;
parameter real kf = 1.989031491e-09;
parameter real cn = 1.642811030e-06;
parameter real vbu = 1.031014;
parameter real vbl = 0.359723;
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
