* expect: kick_done
.control
set num_threads=1
set filetype=ascii
* Reset kickback in time: bench/framed.cir from its operating point through the first reset
* (RSTB low 627-877 ns) and 3 us after the release, 1 ns steps at most. The sense nodes, their
* common mode and difference, and the output after the low-pass go to the raw file; the kick
* and its settling are read there (block.yaml edges.kick).
tran 1n 4u 0 1n
let n_rstb = v(x1.rstb)/v(vdd)
let spn = (v(sp)+v(sn))/2
let spd = v(sp)-v(sn)
let vout = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
let vamp = v(x1.ap)-v(x1.an)
write kick.raw n_rstb spn spd vout vocm vamp v(sp) v(sn)
echo PAVO kick_done = 1
.endc
