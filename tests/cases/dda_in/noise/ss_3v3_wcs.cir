* PAVO dda_in bench=noise corner=ss_3v3_wcs (written by pavo.benches; regenerate, do not edit)
* expect: onoise_nv again noise_nv
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3.3 vcm=1.4
* every node gets 1 Tohm to ground: Magic leaves rppd bodies as capacitor-only nodes
* (KIT_NOTES), and schematic and extracted views must see the same bench
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* MEMS sensor: differential half bridges C0+-dC, parasitic Cp (bench part)
.subckt mems_sensor VM VMN SP SN
Ca VM SP 2.1e-14
Cb VMN SP 1.9e-14
Cc VM SN 1.9e-14
Cd VMN SN 2.1e-14
Cps SP 0 2e-14
Cpn SN 0 2e-14
.ends mems_sensor
Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
Rbp inp vcm 1e9 noisy=0
Rbn inn vcm 1e9 noisy=0
X1 vdd vss inp inn outp outn dda_in
CLp outp 0 2e-13
CLn outn 0 2e-13
.control
set num_threads=1
set filetype=ascii
ac dec 10 1k 100meg
let adiff = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac again find adiff at=1e+06
write ac.raw adiff
* one point at f0 with per-device densities, for the cross-check against the total
noise v(outp,outn) vm lin 1 1e+06 1e+06 1
setplot noise1
write noise.raw
let onoise_1m = onoise_spectrum
let onoise_nv = onoise_1m*1e9
let noise_nv = onoise_1m/ac1.again*1e9
echo PAVO onoise_nv = $&onoise_nv
echo PAVO again = $&ac1.again
echo PAVO noise_nv = $&noise_nv
* the spectrum, for the datasheet plot
noise v(outp,outn) vm dec 10 1k 100meg
setplot noise2
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
.end
