wakeup bench stand-in with two releases
.param trel=20u tready=80u tau=1 ifinal=0.979u
vsaw saw 0 pulse(-1 1 0 985n 5n 5n 1u)
bsrc1 n_src1 0 v = 1.012u*(1 - exp(-(time - trel)/(12u*tau)))*u(time - trel) + 20n*v(saw)
bsrc2 n_src2 0 v = 0.995u*(1 - exp(-(time - trel)/(8u*tau)))*u(time - trel) + 20n*v(saw)
bsnk1 n_snk1 0 v = 1.004u*(1 + 0.5*exp(-(time - trel)/(6u*tau)))*u(time - trel) - 20n*v(saw)
bsnk2 n_snk2 0 v = ifinal*(1 - exp(-(time - trel)/(10u*tau)))*u(time - trel) + 20n*v(saw)
vready n_ready 0 pwl(0 0 {tready} 0 {tready + 1n} 1.2)
.control
set wr_singlescale
set wr_vecnames
echo "cases = 2"
let iideal = 1u
let t_period = 1u
let ready_threshold = 0.6
print iideal t_period ready_threshold
tran 10n 140u 0 100n
let isrc1 = v(n_src1)
let isrc2 = v(n_src2)
let isnk1 = v(n_snk1)
let isnk2 = v(n_snk2)
let ready = v(n_ready)
wrdata wave1.txt isrc1 isrc2 isnk1 isnk2 ready
let t_release1 = 20u
print t_release1
alterparam trel=20.5u
alterparam tready=64u
alterparam tau=0.8
alterparam ifinal=1.026u
reset
tran 10n 140u 0 100n
let isrc1 = v(n_src1)
let isrc2 = v(n_src2)
let isnk1 = v(n_snk1)
let isnk2 = v(n_snk2)
let ready = v(n_ready)
wrdata wave2.txt isrc1 isrc2 isnk1 isnk2 ready
let t_release2 = 20.5u
print t_release2
.endc
.end
