* PAVO dda bench=cmloop corner=ff_3v3_bcs (written by pavo.benches; regenerate, do not edit)
* expect: cm_pm_deg cm_fu_mhz cm_t0_db cm_pm_v_deg cm_peak_tian cm_peak_inj cm_t0_dc
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=3e-13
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
set filetype=ascii
* Common-mode loop gain by Middlebrook's double injection (Tian's form): the DUT netlist
* carries a probe between the probe net (driver side) and the moved terminals of the block's probe
* instances (CS_PRB, load side): Vprobe CS_PRB CS (voltage injection), Iprobe into CS.
* Run 1, voltage injection: Tv = -v(CS)/v(CS_PRB).
ac dec 40 0.1 10g
let tv = -v(x1.cs)/v(x1.cs_prb)
* Run 2, current injection: Ti = i(driver side)/i(load side), the load side's share
* iy = -i(Vprobe) of the injected 1 A.
alter @v.x1.vprobe[acmag] = 0
alter @i.x1.iprobe[acmag] = 1
ac dec 40 0.1 10g
let iy = -i(v.x1.vprobe)
let ti = (1 - iy)/iy
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv)
let tvph = 180/pi*cph(ac1.tv)
meas ac cm_t0_db find tdb at=0.1
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac fuv when tvdb=0 fall=1
meas ac phuv find tvph at=fuv
let cm_pm_deg = 180 + phu
let cm_pm_v_deg = 180 + phuv
let cm_fu_mhz = fu/1e6
* the CM sensitivity peak max|1/(1+T)|, to be held against the injection below
let cm_peak_tian = vecmax(mag(1/(1+t)))
write cmloop.raw tdb tph
* Run 3, the loop closed (probe sources off): a CM current into both outputs; far above
* the loop's crossover the outputs are bare capacitors, so |v_cm| w C_hf (C_hf from 10 GHz)
* is the loop's sensitivity |1/(1+T)| measured without breaking anything
alter @i.x1.iprobe[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac dec 40 0.1 10g
let zc = mag((v(outp)+v(outn))/2)
let chf = 1/(2*pi*10e9*zc[length(zc)-1])
let cm_peak_inj = vecmax(zc*2*pi*frequency*chf)
echo PAVO cm_pm_deg = $&ac2.cm_pm_deg
echo PAVO cm_fu_mhz = $&ac2.cm_fu_mhz
echo PAVO cm_t0_db = $&ac2.cm_t0_db
echo PAVO cm_pm_v_deg = $&ac2.cm_pm_v_deg
echo PAVO cm_peak_tian = $&ac2.cm_peak_tian
echo PAVO cm_peak_inj = $&cm_peak_inj
* Run 4, DC: the loop gain from two operating points, the probe's source stepped by 10 mV:
* T0 = -d v(CS)/d v(CS_PRB), held against Tian's T at 1 kHz (a second analysis)
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0
* (the probe side moves by 10 mV/(1+T0), some uV: tight tolerances for these two points)
option reltol=1e-6 vntol=1e-10 abstol=1e-15
setplot const
let pq = vector(2)
op
let pq[0] = v(x1.cs)
let pq[1] = v(x1.cs_prb)
alter @v.x1.vprobe[dc] = 10m
op
let cm_t0_dc = -(v(x1.cs) - pq[0])/(v(x1.cs_prb) - pq[1])
alter @v.x1.vprobe[dc] = 0
echo PAVO cm_t0_dc = $&cm_t0_dc
.endc
.end
