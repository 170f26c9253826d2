* partrack-lna wake-up: supply ramp from zero with en low, then en rises; tone bursts judge the gain

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply ramp
vsupply supply 0 pwl(0 0 1u {vdd})

* en held low through the ramp, rising at 2 us
.param en=0 en_at=2u

* burst starts: 1 us and 2 us after en rises, and at the end; the measurement is given the same
* times.
* The supply current is averaged over the last microsecond.
.param burst_early={en_at + 1u} burst_wake={en_at + 2u} burst_final={en_at + 5.9u} tran_stop={burst_final + 36n}
+ current_from={tran_stop - 1u}
.csparam burst_early={burst_early}
.csparam burst_wake={burst_wake}
.csparam burst_final={burst_final}
.csparam tran_stop={tran_stop}
.csparam current_from={current_from}

* bursts of 36 ns: 10 ns for the input loop and tank to settle, then 25 ns (61 cycles) for the DFT
vgate gate 0 pwl(0 0
+ {burst_early} 0 {burst_early + 1n} 1 {burst_early + 36n} 1 {burst_early + 37n} 0
+ {burst_wake} 0 {burst_wake + 1n} 1 {burst_wake + 36n} 1 {burst_wake + 37n} 0
+ {burst_final} 0 {burst_final + 1n} 1)

* tone of 20 mV open circuit behind 50 ohm, -30 dBm available, on while the gate is
btone tone 0 v = 0.02 * sin(2 * pi * 2.44e9 * time) * v(gate)
rsource tone rfin 50
rload rfout 0 50

* The pacer is a 25 GHz sine on a bare capacitor, gated with the tone. Its truncation error
* holds the time step near 5 ps inside a burst and lets it grow to tran's 1 ns tmax between bursts.
bpace pace 0 v = sin(2 * pi * 25e9 * time) * v(gate)
cpace pace 0 1p

.control
* every node starts at zero
tran 5p $&tran_stop 0 1n uic
meas tran isupply avg i(vsupply) from=$&current_from to=$&tran_stop
let idd_ma = -isupply * 1e3
print idd_ma
set tranplot = $curplot
set numdgt=15

* each burst on its own 5 ps grid, appended to one record
* Cubic interpolation is used because the pacer's steps are uneven. Linear interpolation read
* the gain 0.005 dB low, and cubic agrees with a 50 GHz pacer to 0.001 dB.
set polydegree=3
foreach start $&burst_early $&burst_wake $&burst_final
  setplot new
  compose time start=$start step=5p lin=7001
  setscale time
  let rfout = interpolate({$tranplot}.v(rfout))
  wrdata wake.txt rfout
  set appendwrite
end
.endc

.end
