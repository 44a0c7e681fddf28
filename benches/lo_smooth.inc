* ==============================================================================
* lo_smooth.inc  LO phases without breakpoints, for the step
* ==============================================================================
* ------------------------------------------------------------------------------
* LO phases, 50 ohm sources with 30 ps edges
* ------------------------------------------------------------------------------
* Each phase rests high and drops for three quarters of a period, so at the
* operating point every switch is closed and no capacitor plate floats. The
* phases then fall in turn and run at 25 % from the second period on.
* These are behavioural sources of the trapezoid the pulse sources give, and
* they set no breakpoints. A pulse source sets one at every edge corner, after
* which ngspice cuts its step to a tenth, and at the 10 ps step that took a
* third more time points. They moved the fitted gain by under 0.04 dB, but
* the 8 MHz outputs at ss_cold by up to 0.15 dB, so the tone records keep the
* pulse sources.
.param lo_edge = {30p/t_lo}
.func lo_cycle(x) {x - floor(x)}
.func lo_level(delay) {time < delay ? 1 : min(1, max(0, max(1 - lo_cycle((time - delay)/t_lo)/lo_edge, (lo_cycle((time - delay)/t_lo) - 0.75)/lo_edge)))}
Blo1     los1     0        V = {vdd} * lo_level({0.25*t_lo})
Blo2     los2     0        V = {vdd} * lo_level({0.50*t_lo})
Blo3     los3     0        V = {vdd} * lo_level({0.75*t_lo})
Blo4     los4     0        V = {vdd} * lo_level({1.00*t_lo})
Rlo1     los1     lo1      50
Rlo2     los2     lo2      50
Rlo3     los3     lo3      50
Rlo4     los4     lo4      50
