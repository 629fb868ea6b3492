ota bench stand-in: a 1.3 mV offset, -0.6 mV in the fast gear, and a reference current 1% high
vref n_ref 0 0.4998
vsc n_sc 0 0.5011
rsc n_sc 0 0.99meg
.control
op
let vref = 0.5
let vref_dc = v(n_ref)
let vsc_dc = v(n_sc)
let iref_dc = -i(vsc)
let iideal = 0.5/1meg
echo "vref = $&vref"
echo "vref_dc = $&vref_dc"
echo "vsc_dc = $&vsc_dc"
echo "iref_dc = $&iref_dc"
echo "iideal = $&iideal"
alter vsc dc = 0.4992
op
let vsc_fast_dc = v(n_sc)
let iref_fast_dc = -i(vsc)
echo "vsc_fast_dc = $&vsc_fast_dc"
echo "iref_fast_dc = $&iref_fast_dc"
.endc
.end
