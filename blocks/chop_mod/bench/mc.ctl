* expect: qdiff_mis_fc qdiff_mean_fc qdiff_sigma_fc qcm_mean_fc mc_runs
.control
set num_threads=1
* Mismatch Monte Carlo of the charge each modulation edge leaves on the sense nodes: per
* sample one transient over a period from the operating point, and at each phase's fall
* (P1 at 49.5 ns, P2 at 549.5 ns) the sense nodes' move from 1 ns before the edge to 5 ns
* after it, while the electrodes float in the non-overlap gap (the other phase rises 6 ns
* after), times the sense node's capacitance: 2 C0 + Cp + the DDA's input, 140 fF. The
* difference SP - SN is what the DDA amplifies; the mean of the two, a common-mode kick.
setplot const
let n = {mc_runs}
let qd = vector(2*n)
let qc = vector(2*n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {mc_seed}
repeat {mc_runs}
  reset
  tran 0.2n 0.56u
  meas tran sp_a find v(sp) at=0.0485u
  meas tran sn_a find v(sn) at=0.0485u
  meas tran sp_b find v(sp) at=0.0545u
  meas tran sn_b find v(sn) at=0.0545u
  meas tran sp_c find v(sp) at=0.5485u
  meas tran sn_c find v(sn) at=0.5485u
  meas tran sp_d find v(sp) at=0.5545u
  meas tran sn_d find v(sn) at=0.5545u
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
repeat {mc_runs}
  let qd1[j] = qd[2*j]
  let qd2[j] = qd[2*j+1]
  let j = j + 1
end
let m1 = mean(qd1)
let m2 = mean(qd2)
let s1 = sqrt(mean((qd1-m1)^2)*n/(n-1))
let s2 = sqrt(mean((qd2-m2)^2)*n/(n-1))
let qdiff_mis_fc = max(abs(m1)+3*s1, abs(m2)+3*s2)
let qdiff_mean_fc = m1*(abs(m1) gt abs(m2)) + m2*(abs(m1) le abs(m2))
let qdiff_sigma_fc = max(s1, s2)
let qcm_mean_fc = mean(qc)
let mc_runs = n
echo PAVO qdiff_mis_fc = $&qdiff_mis_fc
echo PAVO qdiff_mean_fc = $&qdiff_mean_fc
echo PAVO qdiff_sigma_fc = $&qdiff_sigma_fc
echo PAVO qcm_mean_fc = $&qcm_mean_fc
echo PAVO mc_runs = $&mc_runs
.endc
