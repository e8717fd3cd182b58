* PAVO chop_mod bench=mc corner=sf_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: qdiff_mis_fc qdiff_mean_fc qdiff_sigma_fc qd1_mean_fc qd1_sigma_fc qd2_mean_fc qd2_sigma_fc ed1_mean_mv ed1_sigma_mv ed2_mean_mv ed2_sigma_mv qcm_mean_fc qdiff_conv_fc mc_runs
.lib cornerMOShv.lib mos_sf_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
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
* chop_mod front end: the modulator driving the MEMS sensor model (ports VM VMN SP SN).
* References VH, VL = VR +- Vm around the sense nodes' reset level VR = {vcm}, Vm = 1 V (the
* sensor model's amplitude, pavo.sensor). Phases as clkgen gives them: 1 MHz, 1 ns edges,
* 6 ns between one phase's mid-rail fall and the other's rise (clkgen's least non-overlap
* is 1.5 ns, its most 20 ns): P1 high from the start, falls at 49.5 ns (a short first half:
* the operating point has nothing to settle), P2 rises at 55.5 ns and falls at 549.5 ns, P1
* rises again at 555.5 ns and falls at 1049.5 ns.
* Each drive electrode carries {cload} of its own (wiring, stator); each sense node the
* DDA's input (80 fF, dda_in at tt) and the 1 Gohm stand-in for the reset (its time
* constant, 140 us, holds the node over the few us the benches run).
Vh vh 0 {vcm+1}
Vl vl 0 {vcm-1}
Vp1 p1 0 pulse({vdd} 0 49n 1n 1n 505n 1u)
Vp1b p1b 0 pulse(0 {vdd} 49n 1n 1n 505n 1u)
Vp2 p2 0 pulse(0 {vdd} 55n 1n 1n 493n 1u)
Vp2b p2b 0 pulse({vdd} 0 55n 1n 1n 493n 1u)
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
* Mismatch Monte Carlo of the charge each modulation edge leaves on the sense nodes: per
* sample one transient over a period from the operating point, and at each phase's fall
* (P1 at 49.5 ns, P2 at 549.5 ns) the sense nodes' move from 1 ns before the edge to 5 ns
* after it, while the electrodes float in the non-overlap gap (the other phase rises 6 ns
* after), times the sense node's capacitance: 2 C0 + Cp + the DDA's input, 140 fF. The
* difference SP - SN is what the DDA amplifies; the mean of the two, a common-mode kick.
* With a balanced bridge the electrodes' moves reach both sense nodes alike: the differential
* charge is 2 dC (dVM - dVMN), carried by the bench's dC = 1 fF. Its mean is mostly the
* switches' designed asymmetry (VM's gate switches to VH, VMN's to VL); figures.py takes the
* mismatch-free value (the tran bench's, same edges) out of it. A move of tens of uV read
* from a transient needs a tolerance that resolves it: reltol 1e-6, set again after each
* `reset` (which restores the default options).
setplot const
let n = 40
let qd = vector(2*n)
let qc = vector(2*n)
let ed = vector(2*n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
  reset
  option reltol=1e-6
  tran 0.2n 0.56u
  meas tran sp_a find v(sp) at=0.0485u
  meas tran sn_a find v(sn) at=0.0485u
  meas tran sp_b find v(sp) at=0.0545u
  meas tran sn_b find v(sn) at=0.0545u
  meas tran sp_c find v(sp) at=0.5485u
  meas tran sn_c find v(sn) at=0.5485u
  meas tran sp_d find v(sp) at=0.5545u
  meas tran sn_d find v(sn) at=0.5545u
  meas tran vm_a find v(vm) at=0.0485u
  meas tran vn_a find v(vmn) at=0.0485u
  meas tran vm_b find v(vm) at=0.0545u
  meas tran vn_b find v(vmn) at=0.0545u
  meas tran vm_c find v(vm) at=0.5485u
  meas tran vn_c find v(vmn) at=0.5485u
  meas tran vm_d find v(vm) at=0.5545u
  meas tran vn_d find v(vmn) at=0.5545u
  let ed[2*k] = 1e3*((vm_b - vm_a) - (vn_b - vn_a))
  let ed[2*k+1] = 1e3*((vm_d - vm_c) - (vn_d - vn_c))
  let qd[2*k] = 140*((sp_b - sp_a) - (sn_b - sn_a))
  let qd[2*k+1] = 140*((sp_d - sp_c) - (sn_d - sn_c))
  let qc[2*k] = 140*((sp_b - sp_a) + (sn_b - sn_a))/2
  let qc[2*k+1] = 140*((sp_d - sp_c) + (sn_d - sn_c))/2
  let k = k + 1
  destroy all
end
* in fC (140 fF x V x 1e15 = 140 per volt); the worse of the two edges' |mean| + 3 sigma
let qd1 = vector(n)
let qd2 = vector(n)
let j = 0
repeat 40
  let qd1[j] = qd[2*j]
  let qd2[j] = qd[2*j+1]
  let j = j + 1
end
let m1 = mean(qd1)
let m2 = mean(qd2)
let s1 = sqrt(mean((qd1-m1)^2)*n/(n-1))
let s2 = sqrt(mean((qd2-m2)^2)*n/(n-1))
let qdiff_mis_fc = max(abs(m1)+3*s1, abs(m2)+3*s2)
* the electrodes' differential move VM - VMN at the same edges, in mV (charge conservation:
* the sense nodes' differential charge is 2 dC times it; figures.py's second path)
let e1 = vector(n)
let e2 = vector(n)
let j = 0
repeat 40
  let e1[j] = ed[2*j]
  let e2[j] = ed[2*j+1]
  let j = j + 1
end
let ed1_mean_mv = mean(e1)
let ed2_mean_mv = mean(e2)
let ed1_sigma_mv = sqrt(mean((e1-ed1_mean_mv)^2)*n/(n-1))
let ed2_sigma_mv = sqrt(mean((e2-ed2_mean_mv)^2)*n/(n-1))
let qd1_mean_fc = m1
let qd1_sigma_fc = s1
let qd2_mean_fc = m2
let qd2_sigma_fc = s2
let qdiff_mean_fc = m1*(abs(m1) gt abs(m2)) + m2*(abs(m1) le abs(m2))
let qdiff_sigma_fc = max(s1, s2)
let qcm_mean_fc = mean(qc)
* Resolved? The same seed again, the first 10 samples once more at a tolerance ten times
* tighter (reltol 1e-7): the figure of those 10 at both tolerances, and how far it moved
let nc = 10
let qa = vector(2*nc)
let k = 0
setseed 11
repeat 10
  reset
  option reltol=1e-7
  tran 0.2n 0.56u
  meas tran sp_a find v(sp) at=0.0485u
  meas tran sn_a find v(sn) at=0.0485u
  meas tran sp_b find v(sp) at=0.0545u
  meas tran sn_b find v(sn) at=0.0545u
  meas tran sp_c find v(sp) at=0.5485u
  meas tran sn_c find v(sn) at=0.5485u
  meas tran sp_d find v(sp) at=0.5545u
  meas tran sn_d find v(sn) at=0.5545u
  let qa[2*k] = 140*((sp_b - sp_a) - (sn_b - sn_a))
  let qa[2*k+1] = 140*((sp_d - sp_c) - (sn_d - sn_c))
  let k = k + 1
  destroy all
end
let qb1 = vector(nc)
let qb2 = vector(nc)
let qt1 = vector(nc)
let qt2 = vector(nc)
let j = 0
repeat 10
  let qb1[j] = qd[2*j]
  let qb2[j] = qd[2*j+1]
  let qt1[j] = qa[2*j]
  let qt2[j] = qa[2*j+1]
  let j = j + 1
end
let mb1 = mean(qb1)
let mb2 = mean(qb2)
let mt1 = mean(qt1)
let mt2 = mean(qt2)
let fb = max(abs(mb1)+3*sqrt(mean((qb1-mb1)^2)*nc/(nc-1)), abs(mb2)+3*sqrt(mean((qb2-mb2)^2)*nc/(nc-1)))
let ft = max(abs(mt1)+3*sqrt(mean((qt1-mt1)^2)*nc/(nc-1)), abs(mt2)+3*sqrt(mean((qt2-mt2)^2)*nc/(nc-1)))
let qdiff_conv_fc = abs(fb - ft)
let mc_runs = n
echo PAVO qdiff_mis_fc = $&qdiff_mis_fc
echo PAVO qdiff_mean_fc = $&qdiff_mean_fc
echo PAVO qdiff_sigma_fc = $&qdiff_sigma_fc
echo PAVO qd1_mean_fc = $&qd1_mean_fc
echo PAVO qd1_sigma_fc = $&qd1_sigma_fc
echo PAVO qd2_mean_fc = $&qd2_mean_fc
echo PAVO qd2_sigma_fc = $&qd2_sigma_fc
echo PAVO ed1_mean_mv = $&ed1_mean_mv
echo PAVO ed1_sigma_mv = $&ed1_sigma_mv
echo PAVO ed2_mean_mv = $&ed2_mean_mv
echo PAVO ed2_sigma_mv = $&ed2_sigma_mv
echo PAVO qcm_mean_fc = $&qcm_mean_fc
echo PAVO qdiff_conv_fc = $&qdiff_conv_fc
echo PAVO mc_runs = $&mc_runs
.endc
.end
