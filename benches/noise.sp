ht_comparator input-referred noise

* Estimate from .noise, because ngspice has no periodic noise analysis. The transient gives the
* integration window and the mid-window bias of the integration nodes; .noise then holds those nodes
* with noiseless sources, and the differential current noise is weighted by the sinc window of the
* integration and referred to the input through the low-frequency transconductance.

.param clocklow = 0
.param rhold = 1e12
.param vhold = 0

* inputs at the common mode, source noise left out (the top plates float)
vinp srcp vss dc {vcm} ac 1
vinn srcn vss dc {vcm}
rinp srcp inp 100 noisy=0
rinn srcn inn 100 noisy=0
cinp inp vss 15.4p
cinn inn vss 15.4p

* supply and clock
vsupply vdd vss dc {vdd}
vground vss 0 dc 0
vclock clksrc vss pulse({clocklow} {vdd} 1n 1n 1n 60n 100n)
rclock clksrc clk_comp 50 noisy=0

* mid-scale trim code
vt4 trim4 vss dc {vdd}
vt3 trim3 vss dc 0
vt2 trim2 vss dc 0
vt1 trim1 vss dc 0
vt0 trim0 vss dc 0

xdut inp inn clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss ht_comparator
cop outp vss 10f
con outn vss 10f
crd ready vss 10f

* integration node hold for .noise, open in the transient
rholdp xdut.dip holdp {rhold} noisy=0
rholdn xdut.din holdn {rhold} noisy=0
vholdp holdp vss dc {vhold}
vholdn holdn vss dc {vhold}
hsense sense vss poly(2) vholdp vholdn 0 1 -1

* Hold rdyb high for .noise too, because a latch that settles in the operating point would
* otherwise stop the tail as it does after a decision.
rholdr xdut.rdyb holdr {rhold} noisy=0
vholdr holdr vss dc {vdd}

.control
set num_threads=1

* find the window and the bias point
tran 0.01n 20n
let half = v(vdd)[0]/2
let knee = 0.9*v(vdd)[0]
meas tran tclock when v(clk_comp)=$&half rise=1
* The window ends where the first of the two latch nodes falls through the knee, because with
* mismatch the latch can regenerate before the other node gets there.
let lower = (v(xdut.xp) + v(xdut.xn) - abs(v(xdut.xp) - v(xdut.xn)))/2
meas tran tlatch when lower=$&knee fall=1
let window = tlatch - tclock
let middle = tclock + window/2
meas tran vbias find v(xdut.dip) at=$&middle
let integration_window_ns = 1e9*window
echo integration_window_ns = $&integration_window_ns
echo bias_v = $&vbias
let high = v(vdd)[0]
set high = "$&high"
set bias = "$&vbias"
set window = "$&window"
destroy all

* hold the integration nodes and take the noise
alterparam clocklow = $high
alterparam rhold = 1e-3
alterparam vhold = $bias
reset
noise v(sense) vinp dec 40 10k 100g
setplot noise1
let f = frequency
let x = pi*f*$window
let weight = (sin(x)/x)^2
let psd = onoise_spectrum^2*weight
let n = length(f)
let area = mean((psd[1,n-1] + psd[0,n-2])*(f[1,n-1] - f[0,n-2])/2)*(n - 1)
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let comparator_uv = 1e6*sqrt(area)/gain
echo transconductance_us = $&gain
echo comparator_uv = $&comparator_uv
.endc
.end
