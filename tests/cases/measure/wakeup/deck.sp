wakeup bench stand-in with behavioural outputs
vsaw saw 0 pulse(-1 1 0 985n 5n 5n 1u)
bsrc1 n_src1 0 v = 1.012u*(1 - exp(-(time - 20u)/12u))*u(time - 20u) + 20n*v(saw)
bsrc2 n_src2 0 v = 0.995u*(1 - exp(-(time - 20u)/8u))*u(time - 20u) + 20n*v(saw)
bsnk1 n_snk1 0 v = 1.004u*(1 + 0.5*exp(-(time - 20u)/6u))*u(time - 20u) - 20n*v(saw)
bsnk2 n_snk2 0 v = 0.979u*(1 - exp(-(time - 20u)/10u))*u(time - 20u) + 20n*v(saw)
vready n_ready 0 pwl(0 0 80u 0 80.001u 1.2)
.control
set wr_singlescale
set wr_vecnames
tran 10n 160u 0 100n
let isrc1 = v(n_src1)
let isrc2 = v(n_src2)
let isnk1 = v(n_snk1)
let isnk2 = v(n_snk2)
let ready = v(n_ready)
wrdata wave.txt isrc1 isrc2 isnk1 isnk2 ready
meas tran isrc1_late avg v(n_src1) from=150u to=160u
let iideal = 1u
let t_release = 20u
let t_period = 1u
let ready_threshold = 0.6
print iideal t_release t_period ready_threshold
echo "t_period = $&t_period"
.endc
.end
