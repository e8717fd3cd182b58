* PAVO front_a bench=sysoff corner=ss_3v3_typ (written by pavo.benches; regenerate, do not edit)
* expect: gain_nom off_nom_uv
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* MEMS sensor: differential half bridges C0+-dC, parasitic Cp (bench part)
.subckt mems_sensor_bal VM VMN SP SN
Ca VM SP 2e-14
Cb VMN SP 2e-14
Cc VM SN 2e-14
Cd VMN SN 2e-14
Cps SP 0 2e-14
Cpn SN 0 2e-14
.ends mems_sensor_bal
* front_a front end, framed (clkgen's body replaced by bench/clk_frame.sub: clkgen's own
* frame as ideal sources, a reset every 16 chopper periods): VR = {vcm}, VH and VL = VR +- 1 V
* (the sensor model's Vm), the balanced sensor (dC = 0: nothing but offset at the output),
* {cload} on each drive electrode and each output. In series with each side of the sensor a
* test signal v(vsig)/4 (v(vm) - v(vmn)), 0 unless a bench sets vsig (a square wave in step
* with the modulation, as a sensor dC gives: v_oc = +-vsig; bench/mc.ctl reads the chopped
* gain with it). The sense nodes start at their reset
* level (.ic, so that the servo starts from its operating point with the nodes where the
* resets hold them); the frame starts at t = 0 with the first reset at 0.63 us
Vvr vr 0 {vcm}
Vvh vh 0 {vcm+1}
Vvl vl 0 {vcm-1}
Vclk clk 0 0
Vsig vsig 0 0
Xs vm vmn spx snx mems_sensor_bal
Bsp sp spx V = v(vsig)/4*(v(vm)-v(vmn))
Bsn sn snx V = -v(vsig)/4*(v(vm)-v(vmn))
X1 vdd vss clk vh vl vr vm vmn sp sn outp outn front_a
CLm vm 0 {cload}
CLmn vmn 0 {cload}
CLp outp 0 {cload}
CLn outn 0 {cload}
.ic v(sp)={vcm-0.1} v(sn)={vcm-0.1}
.nodeset v(x1.ap)={vdd-1.0} v(x1.an)={vdd-1.0}
.control
set num_threads=1
* The systematic offset: bench/framed.cir without mismatch (the nominal devices; on the
* extracted netlist, what the layout's asymmetry adds), the chopped transient as the Monte
* Carlo's runs (37 us, read over the second frame, 21-37 us), the chopped gain from a 1 mV
* test v_oc first, then the output's DC with none, referred to the sensor.
alter vsig dc=1m
save outp outn
tran 50n 37u
meas tran g1 avg v(outp) from=21u to=37u
meas tran g2 avg v(outn) from=21u to=37u
let gain_nom = (g1 - g2)/1m
echo PAVO gain_nom = $&gain_nom
reset
save outp outn
tran 50n 37u
meas tran o1 avg v(outp) from=21u to=37u
meas tran o2 avg v(outn) from=21u to=37u
let off_nom_uv = (o1 - o2)/tran1.gain_nom*1e6
echo PAVO off_nom_uv = $&off_nom_uv
.endc
.end
