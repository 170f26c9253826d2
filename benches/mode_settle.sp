* partrack-lna gain settling after hg rises and falls, from tone bursts around each change

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply
vsupply supply 0 {vdd}

* hg rises at 1 us and falls at 7 us
.param hg_at=1u hg_back=7u

* burst starts: before the rise, 2 us after it, at the end of high gain, 2 us after the fall,
* and at the end of normal gain; the measurement is given the same times
.param burst_before={hg_at - 0.1u} burst_rise={hg_at + 2u} burst_high={hg_back - 0.1u}
+ burst_fall={hg_back + 2u} burst_normal={hg_back + 5.9u} tran_stop={burst_normal + 36n}
.csparam burst_before={burst_before}
.csparam burst_rise={burst_rise}
.csparam burst_high={burst_high}
.csparam burst_fall={burst_fall}
.csparam burst_normal={burst_normal}
.csparam tran_stop={tran_stop}

* bursts of 36 ns: 10 ns for the input loop and tank to settle, then 25 ns (61 cycles) for the DFT
vgate gate 0 pwl(0 0
+ {burst_before} 0 {burst_before + 1n} 1 {burst_before + 36n} 1 {burst_before + 37n} 0
+ {burst_rise} 0 {burst_rise + 1n} 1 {burst_rise + 36n} 1 {burst_rise + 37n} 0
+ {burst_high} 0 {burst_high + 1n} 1 {burst_high + 36n} 1 {burst_high + 37n} 0
+ {burst_fall} 0 {burst_fall + 1n} 1 {burst_fall + 36n} 1 {burst_fall + 37n} 0
+ {burst_normal} 0 {burst_normal + 1n} 1)

* tone of 20 mV open circuit behind 50 ohm, -30 dBm available, on while the gate is
btone tone 0 v = 0.02 * sin(2 * pi * 2.44e9 * time) * v(gate)
rsource tone rfin 50
rload rfout 0 50

* The pacer is a 25 GHz sine on a bare capacitor, gated with the tone. Its truncation error
* holds the time step near 5 ps inside a burst and lets it grow to tran's 1 ns tmax between bursts.
bpace pace 0 v = sin(2 * pi * 25e9 * time) * v(gate)
cpace pace 0 1p

.control
* from the operating point
tran 5p $&tran_stop 0 1n
set tranplot = $curplot
set numdgt=15

* each burst on its own 5 ps grid, appended to one record
* Cubic interpolation is used because the pacer's steps are uneven. Linear interpolation read
* the gain 0.005 dB low, and cubic agrees with a 50 GHz pacer to 0.001 dB.
set polydegree=3
foreach start $&burst_before $&burst_rise $&burst_high $&burst_fall $&burst_normal
  setplot new
  compose time start=$start step=5p lin=7001
  setscale time
  let rfout = interpolate({$tranplot}.v(rfout))
  wrdata mode_settle.txt rfout
  set appendwrite
end
.endc

.end
