* bandgap model bench: the Verilog-A model beside the extracted block
* ngspice refuses .noise under KLU, so the deck keeps the default solver.
.title bandgap model bench
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_l 0
XLOAD iptat_l iptat_l 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

* the model, on its own supply and load
VDDM vddm 0 dc {vdd} ac 1
.model bandgap_va bandgap
NMODEL vddm 0 vrefm iptatm vbum vblm bandgap_va
VIPTATM iptatm iptatm_l 0
XLOADM iptatm_l iptatm_l 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
set base = $curplot
op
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
