* PAVO rst_diode bench=hold corner=ss_3v0_wcs (written by pavo.benches; regenerate, do not edit)
* expect: hold_done
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3 vcm=1.4 cload=8e-14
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
* rst_diode front end for the reset's held noise in time (bench/hold.ctl): the sense nodes as
* bench/node.cir (2 C0 + Cp + {cload} = 140 fF each, nothing else on them), reset as clkgen
* resets them: RSTB low for 250 ns every frame of 16 chopper periods (16 us), the first from
* 1.005 us (off the 10 ns grid of the time steps: an RSTB edge on a breakpoint of the old
* trnoise source stalled the step in one extracted corner); 64 frames. In clkgen's frame (counts of its 250 ns input clock from the frame's
* start) the reset is low over counts 2.5-3.5, so a frame starts 625 ns before RSTB falls.
* A random kT/C per reset: the reset level VR carries a random level, a new one each frame
* (Vnz, 64 levels of 1 mV rms drawn once with the fixed seed by bench/frames_levels.py:
* ngspice's trnoise is not repeatable), only while RSTB is low (an ideal behavioural
* source, a bench part, weighted by 1 - RSTB/VDD: no step in it at the edges), so each
* release samples a fresh level through the real switch and holds it; 1 mV rather than
* kT/C's 172 uV keeps the samples far above the simulator's own error (the figures scale
* with the samples' measured variance).
* The windows (ideal pulses, bench parts) over which the front end sees a held sample, from
* each release: whold, the whole hold (release to the next reset, 15.75 us); wdem, the
* demodulator's 30 half periods (counts 6-66: from 875 ns after RSTB falls, 15 us; clkgen's
* balanced frame); wold, the demodulator's 31 half periods of the frame before issue 27
* (counts 4-66: 15.5 us), printed beside it.
Vnz nz 0 pwl(0n 3.41928e-05 9005n 3.41928e-05 9006n 0.00135975 25005n 0.00135975 25006n 0.00122472 41005n 0.00122472 41006n -0.000510307 57005n -0.000510307 57006n -0.00029797 73005n -0.00029797 73006n -0.000527384 89005n -0.000527384 89006n 0.000569726 105005n 0.000569726 105006n -5.60644e-05 121005n -5.60644e-05 121006n 0.000746886 137005n 0.000746886 137006n -0.00184732 153005n -0.00184732 153006n 0.00156655 169005n 0.00156655 169006n -9.64322e-05 185005n -9.64322e-05 185006n 0.000680378 201005n 0.000680378 201006n -0.000136566 217005n -0.000136566 217006n -0.000379099 233005n -0.000379099 233006n 0.00046311 249005n 0.00046311 249006n 0.000824514 265005n 0.000824514 265006n -0.00020253 281005n -0.00020253 281006n -0.000152786 297005n -0.000152786 297006n 0.000685699 313005n 0.000685699 313006n -0.000870341 329005n -0.000870341 329006n -0.00151438 345005n -0.00151438 345006n 0.000394982 361005n 0.000394982 361006n -0.000670566 377005n -0.000670566 377006n -0.00192034 393005n -0.00192034 393006n -0.000814054 409005n -0.000814054 409006n -0.000467598 425005n -0.000467598 425006n -0.0011932 441005n -0.0011932 441006n -0.00149246 457005n -0.00149246 457006n 3.66378e-05 473005n 3.66378e-05 473006n 0.000897249 489005n 0.000897249 489006n -0.000233132 505005n -0.000233132 505006n -0.000743596 521005n -0.000743596 521006n 0.000384994 537005n 0.000384994 537006n 0.000717236 553005n 0.000717236 553006n -0.000300011 569005n -0.000300011 569006n 0.000544668 585005n 0.000544668 585006n 0.00104288 601005n 0.00104288 601006n -0.000206956 617005n -0.000206956 617006n -0.000813516 633005n -0.000813516 633006n 0.000347651 649005n 0.000347651 649006n 0.000247546 665005n 0.000247546 665006n 0.00109881 681005n 0.00109881 681006n -0.00128458 697005n -0.00128458 697006n -0.000661613 713005n -0.000661613 713006n -0.000838167 729005n -0.000838167 729006n -0.00173401 745005n -0.00173401 745006n 0.000126435 761005n 0.000126435 761006n 0.000527804 777005n 0.000527804 777006n -0.00073879 793005n -0.00073879 793006n 0.00138565 809005n 0.00138565 809006n 0.000821924 825005n 0.000821924 825006n 0.000627376 841005n 0.000627376 841006n 0.000401707 857005n 0.000401707 857006n 0.00095567 873005n 0.00095567 873006n -0.00133198 889005n -0.00133198 889006n 0.00061393 905005n 0.00061393 905006n 0.000602777 921005n 0.000602777 921006n -0.00176772 937005n -0.00176772 937006n 0.00034703 953005n 0.00034703 953006n -0.000250421 969005n -0.000250421 969006n 0.000781523 985005n 0.000781523 985006n -0.000439062 1.00101e+06n -0.000439062 1.00101e+06n -1.82409e-05 1.025e+06n -1.82409e-05)
Vrb rstb 0 pulse({vdd} 0 1.005u 1n 1n 249n 16u)
Bvr vr 0 V = {vcm} + v(nz)*(1 - v(rstb)/{vdd})
Vm vm vcm 0
Emn vmn vcm vm vcm -1
Xs vm vmn sp sn mems_sensor
Cinp sp 0 {cload}
Cinn sn 0 {cload}
X1 vr rstb sp sn rst_diode
Vwh whold 0 pulse(0 1 1.255u 1p 1p 15.75u 16u)
Vwd wdem 0 pulse(0 1 1.88u 1p 1p 15u 16u)
Vwo wold 0 pulse(0 1 1.38u 1p 1p 15.5u 16u)
.control
set num_threads=1
set filetype=ascii
* 64 frames of reset and hold (bench/frames.cir), each sample one of 64 fixed random levels
* (bench/frames_levels.py: the same in every run). The largest step 10 ns (a count: 1.025 ms
* / 10 ns), the density measure's point spacing. The waveforms go to the raw file; the held
* samples' spread and the node's density through each window are read there (block.yaml edges).
tran 10n 1.025m 0 10n
let x = v(sp) - v(vcm)
let n_rstb = v(rstb)/v(vdd)
write hold.raw x n_rstb v(whold) v(wdem) v(wold)
echo PAVO hold_done = 1
.endc
.end
