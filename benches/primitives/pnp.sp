* pnp: dVBE slope of the 1:N PNP array (row pnp_dvbe_slope)
*
* What: the k and N method of A CMOS Bandgap Reference Voltage Generator for a CMOS Active Pixel Sensor Imager,
*   section 2, equation 2: dVBE = (kT/q) ln(kN) between Q1 (port E1) at k = 2 times the current of the N = 5 Q2
*   units together (port E2): 2 uA into E1, 1 uA into E2 (0.2 uA a Q2 unit), as the bandgap biases them. Bases
*   B and collector/substrate C on ground, as in the bandgap (diode-connected PNPs).
* Points: each corner of the configuration; within a run, the temperature is swept from -20 C to 85 C in 5 C
*   steps (22 points). The B-source BTEMP reads the simulator's own temperature at each point (V(tc) = temper),
*   so the slope is taken against the temperature that was simulated.
* Figure: slope = least-squares slope of V(E1) - V(E2) against temperature,
*   mean((x - mean x)(y - mean y)) / mean((x - mean x)^2), in V/K; the target is (k_B/q) ln(kN) =
*   8.617333e-5 V/K x ln 10 = 198.4 uV/K. dvbe_slope_err_pct = |slope / target - 1| x 100, in %.
*   dvbe_slope_uv_k (the slope in uV/K) and dvbe_27c_mv (V(E1) - V(E2) at 27 C, interpolated between the sweep's
*   points, in mV, against VT ln 10 = 59.5 mV) are printed too.
.title pnp_array dVBE slope bench

IQ1 0 e1 2u
IQ2 0 e2 1u
X1 e1 e2 0 0 pnp_array
BTEMP tc 0 V = temper
RTEMP tc 0 1meg

.control
set num_threads=1
dc temp -20 85 5
* slope: begin (tests/test_pnp_array.py runs these lines on a made-up straight line)
let kn = 10
let slope_target = 8.617333e-5 * ln(kn)
let x = v(tc)
let y = v(e1) - v(e2)
let dx = x - mean(x)
let dy = y - mean(y)
let slope = mean(dx * dy) / mean(dx * dx)
let dvbe_slope_err_pct = abs(slope / slope_target - 1) * 100
let dvbe_slope_uv_k = slope * 1e6
* slope: end
meas dc dvbe_27c find y at=27
let dvbe_27c_mv = dvbe_27c * 1000
print dvbe_slope_err_pct
print dvbe_slope_uv_k
print dvbe_27c_mv
.endc
.end
