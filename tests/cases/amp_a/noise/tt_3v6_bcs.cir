* PAVO amp_a bench=noise corner=tt_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: onoise_nv noise_nv noise_inoise_nv noise_zf noise_node_nv
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=3e-13
* block.yaml rshunt: true: 1 Tohm from every node to ground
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
* amp_a front end: stage 1's inputs driven by the MEMS sensor model (ports VM VMN SP SN),
* each sense node biased by a noisy 1 Gohm to Vcm (the reset's stand-in, as dda's bench);
* the AUX2 port at the amplifier's own VCM output, undriven; the offset loop closed inside
Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
Rbp inp vcm 1e9
Rbn inn vcm 1e9
Ea2p a2p vcmo 0 0 0
Ea2n a2n vcmo 0 0 0
X1 vdd vss inp inn outp outn a2p a2n nb vcmo amp_a
CLp outp 0 {cload}
CLn outn 0 {cload}
.control
set num_threads=1
set filetype=ascii
ac dec 10 1k 100meg
* |dVout/dVm| and the gain from the sense nodes (information only)
let hvm = mag((v(outp)-v(outn))/v(vm))
let hnode = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac hvm_f0 find hvm at=1e+06
meas ac hnode_f0 find hnode at=1e+06
write ac.raw hvm hnode
* one point at f0 with per-device densities, for the cross-check against the total
noise v(outp,outn) vm lin 1 1e+06 1e+06 1
setplot noise1
write noise.raw
let onoise_nv = onoise_spectrum*1e9
* sensor-referred: onoise / |dVout/dv_oc|, v_oc = k_oc Vm, k_oc = 4 dC/(2 C0 + Cp) = 0.0666667
let noise_nv = onoise_spectrum/ac1.hvm_f0*0.0666667*1e9
* the same from ngspice's own input-referred density (a second path to the figure)
let noise_inoise_nv = inoise_spectrum*0.0666667*1e9
* capacitance resolution at the bench's Vm = 1 V: e (2 C0 + Cp)/(4 Vm), in zF/rtHz
let noise_zf = noise_nv*0.015
* the sense-node figure (lowered by Miller feedback: information, never a limit)
let noise_node_nv = onoise_spectrum/ac1.hnode_f0*1e9
echo PAVO onoise_nv = $&onoise_nv
echo PAVO noise_nv = $&noise_nv
echo PAVO noise_inoise_nv = $&noise_inoise_nv
echo PAVO noise_zf = $&noise_zf
echo PAVO noise_node_nv = $&noise_node_nv
* the spectrum, for the datasheet plot
noise v(outp,outn) vm dec 10 1k 100meg
setplot noise2
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
.end
