* Gate resistance of M1 and M2, which the capacitance-only extraction leaves out
* Written by scripts/gate_resistance.py (make gate-resistance); edit that, not this file.
* poly 48.2 ohm/sq, poly contact 152 ohm, li contact 9.3 ohm (the kit's Magic tech file)
* M1: 20 fingers of 2.5 by 0.15 um, contacted at both ends
.param rg_m1=7.38
* M2: 20 fingers of 5 by 0.15 um, contacted at both ends
.param rg_m2=10.73
