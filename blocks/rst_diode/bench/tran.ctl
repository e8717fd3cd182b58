* expect: droop_pct droop_uv tran_done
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
