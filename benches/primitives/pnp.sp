* pnp: dVBE slope of the 1:N PNP array (row pnp_dvbe_slope)
.title pnp_array dVBE slope bench

IQ1 0 e1 2u
IQ2 0 e2 1u
X1 e1 e2 0 0 pnp_array
* read the simulated temperature itself, so the slope is taken against it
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
