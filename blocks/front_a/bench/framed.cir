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
