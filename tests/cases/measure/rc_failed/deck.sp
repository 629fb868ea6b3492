rc step with a measure that fails
v1 in 0 pulse(0 1 1u 10n 10n 5u 10u)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 20u
meas tran tcross when v(out)=0.5 rise=1
meas tran tfail when v(out)=5 rise=1
print tcross
.endc
.end
