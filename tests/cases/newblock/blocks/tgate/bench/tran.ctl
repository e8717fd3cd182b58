* expect: tran_done
.control
set num_threads=1
* eight clocks, 1 ns step (max step 1 ns); the injected charge is a small difference of the
* two devices' channel charges (~1.5 fC each way): with the default tolerances it read
* 0.01..0.47 fC edge to edge, with these -0.109 fC on every edge, as a 0.02 ns max step does
option reltol=1e-6 chgtol=1e-17 abstol=1e-15
tran 1n 8u 0 1n
* the edge reader (block.yaml edges.tran) takes its figures from tran.raw
set filetype=ascii
write tran.raw v(en) v(enb) v(b) i(vs)
echo PAVO tran_done = 1
.endc
