* L_d, the tank's on-chip spiral outside the core
* Written by scripts/load_coil.py (make load-coil); edit that, not this file.
* octagon on met5, 4.5 turns 11 um wide and 2 um apart, 240 um across, underpass on met4
* met5 29 mohm/sq, 6.32 aF/um2, 38.85 aF/um; met4 47 mohm/sq, 8.42 aF/um2, 36.68 aF/um (the kit's Magic tech file)
* track 2726 um and underpass 68 um: 7.47 ohm at DC, Q 10.3 at 2.44 GHz from that alone
.param ld=5.02n cld=206f
