* PAVO chop_demod bench=cgac corner=ff_3v0_bcs (written by pavo.benches; regenerate, do not edit)
* expect: cgac_d1_ff cgac_d1b_ff cgac_d2_ff cgac_d2b_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3 vcm=2.28 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* chop_demod front end for the clock pins' admittance (bench/cgac.ctl): the DDA model of
* bench/driven.cir at rest (its outputs at {vcm} through 67 kohm), the VGA's {cload} on each
* output, and each phase pin from a DC source with an ac term that the bench sets (every
* phase off at the operating point).
Vid vid 0 dc 0
Esp sp vcm vid 0 0.5
Esn sn vcm vid 0 -0.5
Rsp sp inp 67k
Rsn sn inn 67k
Vd1 d1 0 dc 0 ac 0
Vd1b d1b 0 dc {vdd} ac 0
Vd2 d2 0 dc 0 ac 0
Vd2b d2b 0 dc {vdd} ac 0
X1 inp inn d1 d1b d2 d2b vdd vss outp outn chop_demod
CLp outp 0 {cload}
CLn outn 0 {cload}
.control
set num_threads=1
* The charge each clock pin draws per volt of its swing, a second way (the transient's is
* bench/tran.ctl, read edge by edge): the pin's capacitance Im(Y)/w at 1 MHz, with its
* complement driven the opposite way (ac 1 on the pin, 1 at 180 deg on the complement, as
* the edge moves them) and the other phase off, at 34 levels of the edge from 0 to VDD; its
* mean over the swing (trapezoid) is the edge's charge per volt, Q/V = (1/VDD) int C(v) dv.
* Rises as the transient reads them: D1 (D1B falling), D1B (D1 falling), D2 (D2B falling),
* D2B (D2 falling).
* (the loop's vectors live in the const plot, which `destroy all` keeps)
op
setplot const
let vdd0 = op1.v(vdd)
let n = 33
let c = vector(n+1)
let cg = vector(4)
let j = 0
* --- D1 rises, D1B falls (D2 off)
alter @vd1[acmag] = 1
alter @vd1b[acmag] = 1
alter @vd1b[acphase] = 180
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vd1 dc = $&x
  alter vd1b dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vd1)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[0] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
* --- D1B rises, D1 falls
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vd1b dc = $&x
  alter vd1 dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vd1b)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[1] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
* phase 1 off again, its ac terms removed
let z = 0
alter vd1 dc = $&z
alter vd1b dc = $&vdd0
alter @vd1[acmag] = 0
alter @vd1b[acmag] = 0
* --- D2 rises, D2B falls (D1 off)
alter @vd2[acmag] = 1
alter @vd2b[acmag] = 1
alter @vd2b[acphase] = 180
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vd2 dc = $&x
  alter vd2b dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vd2)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[2] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
* --- D2B rises, D2 falls
let k = 0
while k le n
  let x = vdd0*k/n
  let y = vdd0 - x
  alter vd2b dc = $&x
  alter vd2 dc = $&y
  ac lin 1 1meg 1meg
  let c[k] = abs(imag(i(vd2b)))/(2*pi*1e6)
  let k = k + 1
  destroy all
end
let cg[3] = (mean(c)*(n+1) - c[0]/2 - c[n]/2)/n
let cgac_d1_ff = cg[0]*1e15
let cgac_d1b_ff = cg[1]*1e15
let cgac_d2_ff = cg[2]*1e15
let cgac_d2b_ff = cg[3]*1e15
echo PAVO cgac_d1_ff = $&cgac_d1_ff
echo PAVO cgac_d1b_ff = $&cgac_d1b_ff
echo PAVO cgac_d2_ff = $&cgac_d2_ff
echo PAVO cgac_d2b_ff = $&cgac_d2b_ff
.endc
.end
