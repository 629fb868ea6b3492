* running-state holds for the DC benches, which have no clock; included after the blocks xclk and xstart

* The preset ends on a clocked flop. 10 kOhm holds the flop's master node high, its state once
* the preset has ended, where it carries no current. Without it the operating point can come
* out with the preset still closed around vota.
Rtimer xstart.m VDD 10k

* The VDD detector of the clock generator has hysteresis, and with it the operating point
* failed every gmin and source step and came out of the transient fallback with the loop
* still slewing (iref 59% low at tt). 10 kOhm holds the detector's output low, its state
* at any VDD above the threshold, where it carries about 1.4 nA inside the clock generator.
Rdet xclk.vdd_low 0 10k
