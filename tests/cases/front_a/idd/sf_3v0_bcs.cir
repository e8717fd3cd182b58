* PAVO front_a bench=idd corner=sf_3v0_bcs (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua idd_clk_ua
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3 vcm=1.4 cload=2e-13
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
set filetype=ascii
* Supply current of the whole front end over one frame: bench/framed.cir, the mean of the
* VDD source's current over 5-21 us (one whole 16 us frame, reset included). The clock's
* stand-in sources drive the switches' gates from ideal levels: the charge each delivers on
* its rising edges over the frame, which a driver takes from VDD, is added (idd_clk_ua).
* clkgen's own logic current is its block's figure (its idd row), not counted here.
tran 20n 21u
meas tran iavg avg i(vdd) from=5u to=21u
let idd_core = -iavg*1e6
let ic = 0
foreach s vp1 vp1b vp2 vp2b vd1 vd1b vd2 vd2b vrst vrstb
  let is = -i(v.x1.xck.$s)
  let isp = is*(is gt 0)
  meas tran q integ isp from=5u to=21u
  let ic = ic + q/16u*1e6
end
let idd_clk_ua = ic
let idd_ua = idd_core + ic
echo PAVO idd_clk_ua = $&idd_clk_ua
echo PAVO idd_ua = $&idd_ua
.endc
.end
