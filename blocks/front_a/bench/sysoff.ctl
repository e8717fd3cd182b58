* expect: gain_nom off_nom_uv
.control
set num_threads=1
* The systematic offset: bench/framed.cir without mismatch (the nominal devices; on the
* extracted netlist, what the layout's asymmetry adds), the chopped transient as the Monte
* Carlo's runs (37 us, read over the second frame, 21-37 us), the chopped gain from a 1 mV
* test v_oc first, then the output's DC with none, referred to the sensor.
alter vsig dc=1m
save outp outn
tran 50n 37u
meas tran g1 avg v(outp) from=21u to=37u
meas tran g2 avg v(outn) from=21u to=37u
let gain_nom = (g1 - g2)/1m
echo PAVO gain_nom = $&gain_nom
reset
save outp outn
tran 50n 37u
meas tran o1 avg v(outp) from=21u to=37u
meas tran o2 avg v(outn) from=21u to=37u
let off_nom_uv = (o1 - o2)/tran1.gain_nom*1e6
echo PAVO off_nom_uv = $&off_nom_uv
.endc
