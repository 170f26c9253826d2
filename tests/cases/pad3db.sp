* Matched 3 dB T pad, noise figure check at 2.44 GHz
* Series arms 8.5786 ohm and shunt arm 141.42 ohm give a power loss of exactly 2
* in 50 ohm. The source and load resistors are noiseless, as in the LNA testbench.

.option temp=16.85

vin src 0 dc 0 ac 1
rsrc src in 50 noisy=0
rarm1 in mid 8.5786
rshunt mid 0 141.42
rarm2 mid out 8.5786
rload out 0 50 noisy=0

.control
set num_threads=1
set numdgt=15
* one point only, so ngspice makes no integrated-noise plot
noise v(out) vin lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
