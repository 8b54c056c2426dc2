* bandgap model bench: the Verilog-A model beside the extracted block
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc

* the model, on its own supply and load
VDDM vddm 0 dc {vdd} ac 1
.model bandgap_va bandgap
NMODEL vddm 0 vrefm iptatm vbum vblm bandgap_va
VIPTATM iptatm iptatm_l 0
XLOADM iptatm_l iptatm_l 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
.include $ROOT/benches/bandgap/hand.inc
op
set point = $curplot
.include $ROOT/benches/bandgap/same.inc
setplot $point
let wild = vecmax({$walk}.path_bad) + {$walk}.walk_bad
print wild
set base = $curplot
let vref_mv = v(vref) * 1000
let vref_model_mv = v(vrefm) * 1000
let idd_ua = -i(vdd) * 1e6
let idd_model_ua = -i(vddm) * 1e6
let iptat_ua = i(viptat) * 1e6
let iptat_model_ua = i(viptatm) * 1e6
print vref_mv vref_model_mv idd_ua idd_model_ua iptat_ua iptat_model_ua
* read 1 kHz, index 40 at dec 20
ac dec 20 10 1meg
let psrr_1khz_db = -20 * log10(abs(v(vref)[40]))
let psrr_model_1khz_db = -20 * log10(abs(v(vrefm)[40]))
print psrr_1khz_db psrr_model_1khz_db

* solve without KLU, which ngspice refuses for .noise
option sparse
* read 10 Hz, 1 kHz and 100 kHz, indices 0, 20 and 40 at dec 10
noise v(vref) vdd dec 10 10 100k
setplot previous
let vn_10hz_nv = onoise_spectrum[0] * 1e9
let vn_1khz_nv = onoise_spectrum[20] * 1e9
let vn_100khz_nv = onoise_spectrum[40] * 1e9
print vn_10hz_nv vn_1khz_nv vn_100khz_nv
setplot $base
noise v(vrefm) vddm dec 10 10 100k
setplot previous
let vn_model_10hz_nv = onoise_spectrum[0] * 1e9
let vn_model_1khz_nv = onoise_spectrum[20] * 1e9
let vn_model_100khz_nv = onoise_spectrum[40] * 1e9
print vn_model_10hz_nv vn_model_1khz_nv vn_model_100khz_nv
.endc
.end
