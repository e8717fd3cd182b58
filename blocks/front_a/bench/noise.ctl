* expect: noise_static_nv noise_static_10k_nv noise_static_zf gain_oc_1m
.control
set num_threads=1
set filetype=ascii
* The noise bench's step (a): .noise on the signal path with every switch held in one state
* (bench/held.cir: the modulator in phase 1, the demodulator straight, the reset off, the
* sense nodes on a noiseless 1 Gohm), at the demodulator's output DP-DN (the low-pass after
* it only narrows the band), referred to the sensor's v_oc: onoise / |dV(DP-DN)/dv_oc|,
* v_oc = k_oc Vm, k_oc = {k_oc} (spec noise_reference; the shared noise bench's referral)
ac dec 10 1k 100meg
let hvm = mag((v(x1.dp)-v(x1.dn))/v(vmd))
meas ac hvm_1m find hvm at=1e6
meas ac hvm_10k find hvm at=10e3
let gain_oc_1m = hvm_1m/{k_oc}
echo PAVO gain_oc_1m = $&gain_oc_1m
* dec 10 from 1 kHz: points 10 and 30 are 10 kHz and 1 MHz exactly
noise v(x1.dp,x1.dn) vm dec 10 1k 100meg
setplot noise1
let on10k = onoise_spectrum[10]
let on1m = onoise_spectrum[30]
let noise_static_nv = on1m/ac1.hvm_1m*{k_oc}*1e9
let noise_static_10k_nv = on10k/ac1.hvm_10k*{k_oc}*1e9
* capacitance resolution at Vm = 1 V: e (2 C0 + Cp)/(4 Vm) = e x 15 fF/V (zF/rtHz per nV/rtHz: 0.015)
let noise_static_zf = noise_static_nv*0.015
echo PAVO noise_static_nv = $&noise_static_nv
echo PAVO noise_static_10k_nv = $&noise_static_10k_nv
echo PAVO noise_static_zf = $&noise_static_zf
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
