.param vdd=1.8
* carrier of the phase-noise estimate, the nominal 16 MHz at every corner
.param carrier=16e6
.csparam carrier={carrier}

* SUPPLIES AND SENSES
Vdd vdd 0 {vdd}
Vpath_p vdd vddr 0
Vpath_n vssr 0 0
Hpath_p noise_p 0 Vpath_p 1
Hpath_n noise_n 0 Vpath_n 1
Vac ac_in 0 0 ac 1
Rac ac_in 0 1k

* REFERENCE
Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xref ref_in hold gate_held comp_held 0 bench_reference

* CONTROLS
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbyp byp_drive 0 0
Rbyp byp_drive byp 1k

* TRIM CODE
.param trim_code=64
Xcode trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_drive code={trim_code}

Xdut ref_in en byp trim6 trim5 trim4 trim3 trim2 trim1 trim0 out n1 n2 vbn vbp vddr vssr vdd 0 subring_core

* RING HOLD
* Bias fixture: the ring nets sit where both starving paths are saturated, so each
* path's current noise reaches its own supply pin. The resistors are noiseless, and a
* deck that frees the ring opens them.
Vring1 hold1 0 {vdd - 0.6}
Vring2 hold2 0 {vdd - 0.6}
Vring3 hold3 0 {vdd - 0.6}
Rring1 hold1 n1 1 noisy=0
Rring2 hold2 n2 1 noisy=0
Rring3 hold3 out 1 noisy=0

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
let nfet_ua = -i(v.xref.vdrain)*1e6
let vbn_offset_mv = (v(ref_in) - v(vbn))*1e3
let supply = v(vdd)
set supply_volts = "$&supply"
* reference gate and track, kept for transients that follow
let gate = v(xref.gate)
let track = v(xref.track)
set gate_volts = "$&gate"
set track_volts = "$&track"
print iref_ua nfet_ua vbn_offset_mv
set operating_point = $curplot

* One frequency point gives a spectrum plot alone, which becomes the current plot.
noise v(noise_p) vac lin 1 10k 10k
set p_filtered = "$&onoise_spectrum"
noise v(noise_n) vac lin 1 10k 10k
set n_filtered = "$&onoise_spectrum"

alter vbyp dc = $supply_volts
noise v(noise_p) vac lin 1 10k 10k
set p_bypassed = "$&onoise_spectrum"
noise v(noise_n) vac lin 1 10k 10k
set n_bypassed = "$&onoise_spectrum"

let p_filtered_pa = $p_filtered*1e12
let n_filtered_pa = $n_filtered*1e12
let p_bypassed_pa = $p_bypassed*1e12
let n_bypassed_pa = $n_bypassed*1e12
let p_reduction_db = 20*log10($p_bypassed/$p_filtered)
let n_reduction_db = 20*log10($n_bypassed/$n_filtered)
let reduction_db = min(p_reduction_db, n_reduction_db)
print p_filtered_pa p_bypassed_pa n_filtered_pa n_bypassed_pa p_reduction_db n_reduction_db reduction_db

* SPECTRA FOR THE PHASE-NOISE ESTIMATE
* A sweep leaves its integrated noise as the current plot, so each spectrum is taken from
* the plot before it. The difference of the two paths gives their cross spectrum.
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(noise_p) vac dec 5 10 10meg
setplot previous
let noise_p_bypassed = onoise_spectrum
wrdata noise_p_bypassed.txt noise_p_bypassed
noise v(noise_n) vac dec 5 10 10meg
setplot previous
let noise_n_bypassed = onoise_spectrum
wrdata noise_n_bypassed.txt noise_n_bypassed
noise v(noise_p, noise_n) vac dec 5 10 10meg
setplot previous
let noise_difference_bypassed = onoise_spectrum
wrdata noise_difference_bypassed.txt noise_difference_bypassed

alter vbyp dc = 0
noise v(noise_p) vac dec 5 10 10meg
setplot previous
let noise_p_filtered = onoise_spectrum
wrdata noise_p_filtered.txt noise_p_filtered
noise v(noise_n) vac dec 5 10 10meg
setplot previous
let noise_n_filtered = onoise_spectrum
wrdata noise_n_filtered.txt noise_n_filtered
noise v(noise_p, noise_n) vac dec 5 10 10meg
setplot previous
let noise_difference_filtered = onoise_spectrum
wrdata noise_difference_filtered.txt noise_difference_filtered

* path currents at the operating point, filter in
setplot $operating_point
let path_p_a = i(vpath_p)
let path_n_a = i(vpath_n)
let carrier_hz = carrier
wrdata noise_op.txt path_p_a path_n_a carrier_hz
.endc
