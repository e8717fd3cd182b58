* PAVO amp_a bench=loop corner=tt_3v6_wcs (written by pavo.benches; regenerate, do not edit)
* expect: loop_pm_deg loop_fu_khz loop_t0_db loop_pm_v_deg gain_dev_db loop_peak loop_t1m
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=3e-13
* block.yaml rshunt: true: 1 Tohm from every node to ground
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* amp_a front end: ideal differential drive vid around Vcm at stage 1's inputs (op, ac,
* offset, loop gain); the AUX2 port at the amplifier's own VCM output plus an ideal
* differential source vx2 (the AC sensor-offset injection's port), AUX1 is internal
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
Vx2 vx2 0 0
Ea2p a2p vcmo vx2 0 0.5
Ea2n a2n vcmo vx2 0 -0.5
X1 vdd vss inp inn outp outn a2p a2n nb vcmo amp_a
CLp outp 0 {cload}
CLn outn 0 {cload}
* common-mode current injection (a CM loop's cross-check), off unless a bench turns it on
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
* initial guesses for the DC solution: the outputs and the servo's AUX1 nets at about the
* DDA's VCM (VDD - 1 V). From ngspice's zero start a mismatched sample at ss/3.0 V was seen
* to fail gmin and source stepping and fall back to a transient op, whose answer the
* servo's slow integrator left up to 1.4 mV off (the runner refuses it); with these the
* Newton solve converges at every sample and corner
.nodeset v(outp)={vdd-1.0} v(outn)={vdd-1.0} v(x1.a1p)={vdd-1.0} v(x1.a1n)={vdd-1.0}
.control
set num_threads=1
set filetype=ascii
* The servo's differential loop gain by double injection (Tian's form) on the DDA's AUX1
* nets: the DUT carries Vprobe_A1P/A1N between XOL's outputs (A1P, A1N: driver side) and
* the DDA's AUX1 gates (A1P_PRB, A1N_PRB: load side), and Iprobe_A1P/A1N into A1P/A1N.
* The injections are antisymmetric (+1 on P, -1 on N), so in the symmetric circuit only
* the differential mode moves, and the differences below are its half-circuit's.
* Run 1, voltage injection: Tv = -v(A1P,A1N)/v(A1P_PRB,A1N_PRB).
alter @v.x1.vprobe_a1p[acmag] = 1
alter @v.x1.vprobe_a1n[acmag] = -1
ac dec 40 0.1 1g
let tv = -(v(x1.a1p)-v(x1.a1n))/(v(x1.a1p_prb)-v(x1.a1n_prb))
* Run 2, current injection: the load side's share of the injected differential unit
alter @v.x1.vprobe_a1p[acmag] = 0
alter @v.x1.vprobe_a1n[acmag] = 0
alter @i.x1.iprobe_a1p[acmag] = 1
alter @i.x1.iprobe_a1n[acmag] = -1
ac dec 40 0.1 1g
let iy = (-i(v.x1.vprobe_a1p) + i(v.x1.vprobe_a1n))/2
let ti = (1 - iy)/iy
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv)
let tvph = 180/pi*cph(ac1.tv)
meas ac loop_t0_db find tdb at=0.1
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac fuv when tvdb=0 fall=1
meas ac phuv find tvph at=fuv
let loop_pm_deg = 180 + phu
let loop_pm_v_deg = 180 + phuv
let loop_fu_khz = fu/1e3
* the closed loop over the open: 1/(1+T); at the 1 MHz chopping frequency its size in dB
* is how far the servo moves the modulated signal's gain (row: within 0.1 dB)
let s = 1/(1+t)
let sdb = db(s)
meas ac sdb_1m find sdb at=1e6
let gain_dev_db = abs(sdb_1m)
let loop_peak = vecmax(mag(s))
* |T| at 1 MHz (for an integrating loop about the corner over 1 MHz: a cross-check)
meas ac t1m_db find tdb at=1e6
let loop_t1m = 10^(t1m_db/20)
write loop.raw tdb tph
echo PAVO loop_pm_deg = $&loop_pm_deg
echo PAVO loop_fu_khz = $&loop_fu_khz
echo PAVO loop_t0_db = $&loop_t0_db
echo PAVO loop_pm_v_deg = $&loop_pm_v_deg
echo PAVO gain_dev_db = $&gain_dev_db
echo PAVO loop_peak = $&loop_peak
echo PAVO loop_t1m = $&loop_t1m
.endc
.end
