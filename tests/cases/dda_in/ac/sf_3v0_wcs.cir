* PAVO dda_in bench=ac corner=sf_3v0_wcs (written by pavo.benches; regenerate, do not edit)
* expect: gain_db gain_oc_db bw_mhz
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3 vcm=1.4 cload=2e-13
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
* dda_in front end: the sense nodes driven by the MEMS sensor model (ports VM VMN SP SN).
* The sense nodes are biased by 1 Gohm each, noisy: a stand-in for the periodic
* reset, which leaves the node floating between resets; its 4kT/R equals the shot
* noise of a 52 pA leak, well above a reverse-biased reset diode's, so the bench
* errs on the noisy side. With 60 fF and more on the node its pole sits below 3 kHz.
Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
Rbp inp vcm 1e9
Rbn inn vcm 1e9
X1 vdd vss inp inn outp outn nb dda_in
CLp outp 0 {cload}
CLn outn 0 {cload}
.control
set num_threads=1
ac dec 40 10k 1g
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
* the stage's voltage gain from its inputs, and from the sensor's v_oc (input divider included)
let adb = db(vo/vi)
let aocdb = db(vo/(v(vm)*0.0666667))
meas ac gain_db find adb at=1e6
meas ac gain_oc_db find aocdb at=1e6
meas ac gain_lf find adb at=10e3
let g3 = gain_lf - 3
meas ac bw when adb=g3 fall=1
echo PAVO gain_db = $&gain_db
echo PAVO gain_oc_db = $&gain_oc_db
let bw_mhz = bw/1e6
echo PAVO bw_mhz = $&bw_mhz
.endc
.end
