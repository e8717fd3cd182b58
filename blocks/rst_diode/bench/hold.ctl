* expect: hold_done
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
