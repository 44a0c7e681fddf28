* ==============================================================================
* lo_pulse.inc  LO phases from pulse sources
* ==============================================================================
* ------------------------------------------------------------------------------
* LO phases, 50 ohm sources with 30 ps edges
* ------------------------------------------------------------------------------
* Each phase rests high and drops for three quarters of a period, so at the
* operating point every switch is closed and no capacitor plate floats. The
* phases then fall in turn and run at 25 % from the second period on.
Vlo1     los1     0        pulse({vdd} 0 {0.25*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo2     los2     0        pulse({vdd} 0 {0.50*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo3     los3     0        pulse({vdd} 0 {0.75*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo4     los4     0        pulse({vdd} 0 {1.00*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Rlo1     los1     lo1      50
Rlo2     los2     lo2      50
Rlo3     los3     lo3      50
Rlo4     los4     lo4      50
