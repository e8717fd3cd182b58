* PAVO chop_mod bench=cgac corner=ff_3v6_typ (written by pavo.benches; regenerate, do not edit)
* expect: cgac_p1_ff cgac_p1b_ff cgac_p2_ff cgac_p2b_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=2e-13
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
* chop_mod front end for the clock pins' admittance (bench/cgac.ctl): the loads of
* bench/sensor.cir (the sensor model, each electrode's {cload}, the DDA's 80 fF and the 1 Gohm
* stand-in on each sense node), the references VH, VL = VR +- Vm, and each phase pin from a
* DC source with an ac term that the bench sets (every phase off at the operating point).
Vh vh 0 {vcm+1}
Vl vl 0 {vcm-1}
Vp1 p1 0 dc 0 ac 0
Vp1b p1b 0 dc {vdd} ac 0
Vp2 p2 0 dc 0 ac 0
Vp2b p2b 0 dc {vdd} ac 0
X1 vh vl p1 p1b p2 p2b vdd vss vm vmn chop_mod
CLm vm 0 {cload}
CLmn vmn 0 {cload}
Xs vm vmn sp sn mems_sensor
Cinp sp 0 80f
Cinn sn 0 80f
Rbp sp vcm 1e9
Rbn sn vcm 1e9
.control
set num_threads=1
* The charge each clock pin draws per volt of its swing, a second way (the transient's is
* bench/tran.ctl, read edge by edge): the pin's capacitance Im(Y)/w at 1 MHz, with its
* complement driven the opposite way (ac 1 on the pin, 1 at 180 deg on the complement, as
* the edge moves them) and the other phase off, at 34 levels of the edge from 0 to VDD; its
* mean over the swing (trapezoid) is the edge's charge per volt, Q/V = (1/VDD) int C(v) dv.
* Rises as the transient reads them: P1 (P1B falling), P1B (P1 falling), P2 (P2B falling),
* P2B (P2 falling).
* (the loop's vectors live in the const plot, which `destroy all` keeps)
op
setplot const
let vdd0 = op1.v(vdd)
let n = 33
let c = vector(n+1)
let cg = vector(4)
let j = 0
* --- P1 rises, P1B falls (P2 off)
alter @vp1[acmag] = 1
alter @vp1b[acmag] = 1
alter @vp1b[acphase] = 180
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vp1 dc = $&x
  alter vp1b dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vp1)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[0] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
* --- P1B rises, P1 falls
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vp1b dc = $&x
  alter vp1 dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vp1b)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[1] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
* phase 1 off again, its ac terms removed
let z = 0
alter vp1 dc = $&z
alter vp1b dc = $&vdd0
alter @vp1[acmag] = 0
alter @vp1b[acmag] = 0
* --- P2 rises, P2B falls (P1 off)
alter @vp2[acmag] = 1
alter @vp2b[acmag] = 1
alter @vp2b[acphase] = 180
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vp2 dc = $&x
  alter vp2b dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vp2)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[2] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
* --- P2B rises, P2 falls
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vp2b dc = $&x
  alter vp2 dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vp2b)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[3] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
let cgac_p1_ff = cg[0]*1e15
let cgac_p1b_ff = cg[1]*1e15
let cgac_p2_ff = cg[2]*1e15
let cgac_p2b_ff = cg[3]*1e15
echo PAVO cgac_p1_ff = $&cgac_p1_ff
echo PAVO cgac_p1b_ff = $&cgac_p1b_ff
echo PAVO cgac_p2_ff = $&cgac_p2_ff
echo PAVO cgac_p2b_ff = $&cgac_p2b_ff
.endc
.end
