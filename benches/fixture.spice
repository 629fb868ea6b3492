* bench fixture: 1.2 V drivers, output next stages and the C reference

* 1.2 V logic driver: a source that follows VDD12, as a driver on that supply would,
* with 1 kOhm of output resistance into 1 pF of pad, wire and pin. A kit buffer here
* stopped the transients with "timestep too small" at its own inner node, and so did
* 20 fF at the pin, whose 20 ps time constant rang under trap integration.
.subckt drive12 in out VDD12 VSS
Bdrive source VSS v = v(in) * v(VDD12) / vdd12
Rdrive source out 1k
XC out VSS cparasitic C=1p
.ends drive12

* next stage of an output: 1 pF of input and 10 kOhm to the meter that holds its voltage
.subckt next_stage out meter VSS
XR out meter VSS rppd w=0.5e-6 l=20e-6 b=0 m=1
XC out VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends next_stage

* reference source: 2 kOhm output resistance and 1 pF of decoupling
.subckt vref_source ideal out VSS
XR ideal out VSS rppd w=0.5e-6 l=4e-6 b=0 m=1
XC out VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends vref_source

* C at the bench's own corner: the eight units of the switched array with mismatch off
.subckt c_reference top VSS
XC top VSS cap_cmim w=12.8e-6 l=12.8e-6 m=8 mm_ok=0
.ends c_reference
