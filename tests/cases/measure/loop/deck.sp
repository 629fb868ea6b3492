loop bench stand-in with an integrator and one pole, in two gears
vin in 0 dc 0 ac 1
gint 0 n_int in 0 62.83u
cint n_int 0 1n
rleak n_int 0 1g
eb n_buf 0 n_int 0 1
rp n_buf out 1k
cp out 0 10.61n
vref n_ref 0 0.5
rref n_ref 0 1meg
.control
set wr_singlescale
set wr_vecnames
op
let iref_dc = -i(vref)
let iref_fast_dc = -i(vref)
let iideal = 100k*10p*0.5
let t_period = 2u
let cz_units = 3
let c2_units = 4
print iideal iref_dc iref_fast_dc t_period cz_units c2_units
ac dec 50 10 100meg
let tre = real(v(out))
let tim = imag(v(out))
wrdata wave.txt tre tim
alter gint gain = 94.25u
ac dec 50 10 100meg
let tre = real(v(out))
let tim = imag(v(out))
wrdata wave_fast.txt tre tim
meas ac gain_low find vdb(out) at=100
.endc
.end
