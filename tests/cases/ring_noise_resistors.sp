* Three resistors across a current probe, for tests/ring_noise.test
ra out 0 1k
rb out 0 3k
rc out 0 3k
iprobe 0 out dc 0 ac 1
.control
noise v(out) iprobe lin 3 1e9 3e9 1
setplot noise1
set filetype=ascii
write summary.raw
noise v(out) iprobe lin 3 1e9 3e9
setplot noise3
write plain.raw
echo quasip run complete
.endc
.end
