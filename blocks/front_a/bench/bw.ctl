* expect: gain_oc_db bw_mhz gain_out_db
.control
set num_threads=1
set filetype=ascii
* Unchopped -3 dB bandwidth: the modulator and the demodulator held (bench/held.cir), the
* gain from the sensor's v_oc (k_oc Vm, k_oc = {k_oc}) to the demodulator's output DP-DN
* (before the output low-pass, whose 157 kHz pole only removes the chopping ripple after
* demodulation). The servo's high-pass sits in the kHz: the reference is the gain at 1 MHz,
* the chopping frequency; the bandwidth is where the gain falls 3 dB below it, above it.
ac dec 40 1k 1g
let h = mag((v(x1.dp)-v(x1.dn))/v(vmd))/{k_oc}
let hdb = db(h)
let hodb = db(mag((v(outp)-v(outn))/v(vmd))/{k_oc})
meas ac gain_oc_db find hdb at=1e6
meas ac gain_out_db find hodb at=10e3
let g3 = gain_oc_db - 3
meas ac fbw when hdb=g3 fall=last
let bw_mhz = fbw/1e6
echo PAVO gain_oc_db = $&gain_oc_db
echo PAVO gain_out_db = $&gain_out_db
echo PAVO bw_mhz = $&bw_mhz
write bw.raw hdb hodb
.endc
