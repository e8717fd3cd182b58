* PAVO dda bench=mc corner=ss_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: offset_out_mv offset_mean_mv offset_sigma_mv offset_in_mv mc_runs psrr_1k_db psrr_1m_db cmrr_1k_db cmrr_1m_db cm_err3s_mv psrr_dc_db cmrr_dc_db
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=3e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* dda front end: ideal differential drive vid around Vcm at stage 1's inputs (op, ac, offset,
* swing, loop gain); the aux ports sit at the DDA's own VCM output (the level the offset loop's
* level shifter will give them) plus ideal differential sources vx1 (AUX1) and vx2 (AUX2)
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
Vx1 vx1 0 0
Vx2 vx2 0 0
Ea1p a1p vcmo vx1 0 0.5
Ea1n a1n vcmo vx1 0 -0.5
Ea2p a2p vcmo vx2 0 0.5
Ea2n a2n vcmo vx2 0 -0.5
X1 vdd vss inp inn outp outn a1p a1n a2p a2n nb vcmo dda
CLp outp 0 {cload}
CLn outn 0 {cload}
* common-mode current injection (cmloop bench's cross-check), off elsewhere
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
.control
set num_threads=1
* Mismatch Monte Carlo on every pair and mirror (the *_mismatch sections): per sample the
* output at vid = 0 (the offset the DC loop must cancel) and at 1 mV (the gain that refers
* it to the input), then CMRR and PSRR at 1 kHz and 1 MHz (zero without mismatch); `ac dec 1 1e3 1e6` puts them at index 0 and 3.
* A second path to the 1 kHz figures: the same sample's DC shifts of the output for a
* 20 mV step of the input common mode and of VDD (op, no ac), against the 1 mV
* differential step; the smallest ratio over the samples (the reported figure) is
* held against the ac one (figures.py derive: rr_dc). Per sample the two part where
* the CM or supply gain nearly cancels and the step's second order shows.
setplot const
let n = 40
let vo = vector(n)
let gn = vector(n)
let cme = vector(n)
let dm1k = vector(n)
let dm1m = vector(n)
let cm1k = vector(n)
let cm1m = vector(n)
let ps1k = vector(n)
let ps1m = vector(n)
let cmdc = vector(n)
let psdc = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
  reset
  alter vid dc=0
  op
  let vo[k] = v(outp)-v(outn)
  let cme[k] = (v(outp)+v(outn))/2 - v(vcmo)
  alter vid dc=1m
  op
  let gn[k] = (v(outp)-v(outn)-vo[k])/1m
  alter vid dc=0
  let vstep = v(vcm) + 20m
  alter vcm dc = $&vstep
  op
  let cmdc[k] = abs(v(outp)-v(outn)-vo[k])/20m
  let vstep = v(vcm) - 20m
  alter vcm dc = $&vstep
  let vstep = v(vdd) + 20m
  alter vdd dc = $&vstep
  op
  let psdc[k] = abs(v(outp)-v(outn)-vo[k])/20m
  let vstep = v(vdd) - 20m
  alter vdd dc = $&vstep
  alter @vid[acmag] = 1
  ac dec 1 1e3 1e6
  let vd = mag(v(outp)-v(outn))
  let dm1k[k] = vd[0]
  let dm1m[k] = vd[3]
  alter @vid[acmag] = 0
  alter @vcm[acmag] = 1
  ac dec 1 1e3 1e6
  let vd = mag(v(outp)-v(outn))
  let cm1k[k] = vd[0]
  let cm1m[k] = vd[3]
  alter @vcm[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 1 1e3 1e6
  let vd = mag(v(outp)-v(outn))
  let ps1k[k] = vd[0]
  let ps1m[k] = vd[3]
  let k = k + 1
end
let m = mean(vo)
let s = sqrt(mean((vo-m)^2)*n/(n-1))
let offset_out_mv = (abs(m) + 3*s)*1e3
let offset_mean_mv = m*1e3
let offset_sigma_mv = s*1e3
let vin = vo/gn
let mi = mean(vin)
let si = sqrt(mean((vin-mi)^2)*n/(n-1))
let offset_in_mv = (abs(mi) + 3*si)*1e3
let cmm = mean(cme)
let cms = sqrt(mean((cme-cmm)^2)*n/(n-1))
let cm_err3s_mv = (abs(cmm) + 3*cms)*1e3
let mc_runs = k
* differential gain over the differential output a common-mode or supply input gives
let psrr_1k_db = vecmin(db(dm1k/ps1k))
let psrr_1m_db = vecmin(db(dm1m/ps1m))
let cmrr_1k_db = vecmin(db(dm1k/cm1k))
let cmrr_1m_db = vecmin(db(dm1m/cm1m))
let psrr_dc_db = vecmin(db(abs(gn)/psdc))
let cmrr_dc_db = vecmin(db(abs(gn)/cmdc))
echo PAVO offset_out_mv = $&offset_out_mv
echo PAVO offset_mean_mv = $&offset_mean_mv
echo PAVO offset_sigma_mv = $&offset_sigma_mv
echo PAVO offset_in_mv = $&offset_in_mv
echo PAVO mc_runs = $&mc_runs
echo PAVO psrr_1k_db = $&psrr_1k_db
echo PAVO psrr_1m_db = $&psrr_1m_db
echo PAVO cmrr_1k_db = $&cmrr_1k_db
echo PAVO cmrr_1m_db = $&cmrr_1m_db
echo PAVO cm_err3s_mv = $&cm_err3s_mv
echo PAVO psrr_dc_db = $&psrr_dc_db
echo PAVO cmrr_dc_db = $&cmrr_dc_db
.endc
.end
