* PAVO rst_diode bench=leak corner=ss_3v0_typ (written by pavo.benches; regenerate, do not edit)
* expect: leak_fa leak_hot_fa leak_hot_pos_fa leak_hot_neg_fa droop_hand_pct ron_on_kohm
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3 vcm=1.4 cload=8e-14
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* rst_diode front end for the leakage: the switches off (RSTB at VDD), each sense node held
* by a source at VR (the bench moves them by +-50 mV: the node's excursion from VR between
* resets, the signal and the release kick with margin) and the current it takes read
Vr vr 0 {vcm}
Vrb rstb 0 {vdd}
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
X1 vr rstb sp sn rst_diode
.control
set num_threads=1
* The current each sense node takes through its switch, off, with the node 50 mV above and
* below VR: at 27 C and at the hot end, 85 C (the top of the industrial range). No rshunt in
* this deck: 1 Tohm at 1.4 V would carry 1.4 pA, more than the switch leaks.
setplot const
let il = vector(8)
let vr0 = vector(2)
let k = 0
foreach t 27 85
  set temp = $t
  op
  let vr0[0] = v(vr)
  foreach dv 0.05 -0.05
    let vs = vr0[0] + $dv
    alter vsp dc = $&vs
    alter vsn dc = $&vs
    op
    let il[k] = abs(i(vsp))*1e15
    let il[k+1] = abs(i(vsn))*1e15
    let k = k + 2
  end
  let vs = vr0[0]
  alter vsp dc = $&vs
  alter vsn dc = $&vs
end
let leak_fa = max(max(il[0], il[1]), max(il[2], il[3]))
let leak_hot_pos_fa = max(il[4], il[5])
let leak_hot_neg_fa = max(il[6], il[7])
let leak_hot_fa = max(leak_hot_pos_fa, leak_hot_neg_fa)
* the droop this leakage gives a 140 fF sense node over 16 chopper periods, as a share of
* the 1 fF signal at the node (2 dC Vm / 140 fF = 14.3 mV): the hand figure beside the
* transient's (bench/tran.ctl)
let droop_hand_pct = leak_hot_pos_fa*1e-15*16e-6/140e-15/14.286e-3*100
echo PAVO leak_fa = $&leak_fa
echo PAVO leak_hot_fa = $&leak_hot_fa
echo PAVO leak_hot_pos_fa = $&leak_hot_pos_fa
echo PAVO leak_hot_neg_fa = $&leak_hot_neg_fa
echo PAVO droop_hand_pct = $&droop_hand_pct
* the switch on (RSTB low), 27 C: its resistance from a 1 mV step of the node about VR, the
* settling model's (figures.py: Ron x 140 fF x ln(50 mV / 0.1 mV))
set temp = 27
alter vrb dc=0
let vs = const.vr0[0] + 1m
alter vsp dc = $&vs
op
let ron_on_kohm = 1m/abs(i(vsp))/1e3
echo PAVO ron_on_kohm = $&ron_on_kohm
.endc
.end
