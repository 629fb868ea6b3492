rc step written with wrdata
v1 in 0 pulse(0 1 1u 10n 10n 5u 10u)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 10n 20u
wrdata wave.txt v(out) i(v1)
meas tran vmax max v(out)
meas tran tcross when v(out)=0.5 rise=1
meas tran vavg avg v(out) from=2u to=6u
let tau = 1k*1n
print tau
echo "tcross = $&tcross"
.endc
.end
