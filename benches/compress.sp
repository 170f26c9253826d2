* partrack-lna one-tone compression at 2.44 GHz, a sweep of available input power

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply
vsupply supply 0 {vdd}

* one tone behind 50 ohm; vamp is the open-circuit amplitude, twice the incident wave
.param vamp=0.02
vtone tone 0 dc 0 sin(0 {vamp} 2.44e9)
rsource tone rfin 50
rload rfout 0 50

.control
set numdgt=15
* each point is its own transient from the operating point: 10 ns for the tone to settle,
* then 25 ns (61 cycles) for the DFT; the loop runs over the available power below 0 dBm
foreach below 40 30 25 22 19 17 15 13 11 9 7 5 3
  let amp = 2 * sqrt(2 * 50 * 1e-3 * 10^(-$below / 10))
  alterparam vamp = $&amp
  reset
  tran 5p 35n 0 5p
  linearize v(rfout) v(xdut.xcore.gate) v(xdut.src)
  wrdata compress_{$below}.txt v(rfout)
  wrdata vgs_{$below}.txt v(xdut.xcore.gate)-v(xdut.src)
end
.endc

.end
