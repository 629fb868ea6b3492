rc low-pass written with wrdata as a complex vector
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
wrdata wave.txt v(out)
.endc
.end
