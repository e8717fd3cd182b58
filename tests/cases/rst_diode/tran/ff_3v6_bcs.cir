* PAVO rst_diode bench=tran corner=ff_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: droop_pct droop_uv tran_done
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=8e-14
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
* rst_diode front end for the reset in time: the sense nodes as bench/node.cir, starting 50 mV
* off VR (SP above, SN below: .ic), as the signal and a kick leave them between resets, and
* floating for 16 chopper periods; then RSTB as clkgen gives it, low from 17 us for 250 ns
* (one input clock; clkgen's reset is 150-350 ns wide), 1 ns edges.
Vr vr 0 {vcm}
Vrb rstb 0 pulse({vdd} 0 17u 1n 1n 249n 100u)
Vm vm vcm 0
Emn vmn vcm vm vcm -1
Xs vm vmn sp sn mems_sensor
Cinp sp 0 {cload}
Cinn sn 0 {cload}
* each node reaches its switch through a 0 V source: the current the switch takes from it,
* integrated over the release, is the kick's charge a second way (the node's move x 140 fF)
Visp sp spx 0
Visn sn snx 0
X1 vr rstb spx snx rst_diode
.ic v(sp)={vcm+0.05} v(sn)={vcm-0.05}
.control
set num_threads=1
set filetype=ascii
* Charge is what this bench measures, to femtocoulombs and below: tight tolerances (abstol
* 1e-16 A, chgtol 1e-20 C; at 1e-17 the step collapsed at the supply's branch) and no rshunt (block.yaml).
option abstol=1e-16 chgtol=1e-20 reltol=1e-5
* 1. The droop at the hot end (85 C, its worst): the nodes float from 50 mV off VR for 16
* chopper periods (16 us), as a share of the 1 fF signal at the node (2 dC Vm over 140 fF:
* 14.3 mV); bench/leak.ctl gives the same from the leakage by hand. The first and last
* samples, not `meas` (which keeps 7 digits: a 1 uV move on 1.45 V)
set temp = 85
tran 10n 16u
let vsp = v(sp)
let droop_uv = abs(vsp[length(vsp)-1] - vsp[0])*1e6
let droop_pct = droop_uv*1e-6/14.286e-3*100
echo PAVO droop_uv = $&droop_uv
echo PAVO droop_pct = $&droop_pct
* 2. The reset at 27 C: the same float, then RSTB low from 17 us for 250 ns, and the release
* (read edge by edge from the raw file: settling, kick)
set temp = 27
tran 0.5n 17.8u 16.9u
let n_rstb = v(rstb)/v(vdd)
write tran.raw n_rstb v(sp) v(sn) v(vr) i(visp) i(visn)
echo PAVO tran_done = 1
.endc
.end
