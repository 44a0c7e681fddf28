* ==============================================================================
* modulator.inc  Supplies, LO phases and load of the whole modulator
* ==============================================================================
.param f_lo      = 1448.5e6
.param t_lo      = {1/f_lo}
.param vth_level = 0.12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvdd     vdd      0        {vdd}
Vvdd18   vdd18    0        {vdd18}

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

* ------------------------------------------------------------------------------
* Tune code, core trims and threshold
* ------------------------------------------------------------------------------
Vct0     ctune0   0        {vdd*tb0}
Vct1     ctune1   0        {vdd*tb1}
Vct2     ctune2   0        {vdd*tb2}
Vct3     ctune3   0        {vdd*tb3}
Vct4     ctune4   0        {vdd*tb4}
Vtr0     trim0    0        {vdd*tz0}
Vtr1     trim1    0        {vdd*tz1}
Vtr2     trim2    0        {vdd*tz2}
Vvth     vth_set  0        {vth_level}
Rvth     vth_set  vth      10k

* ------------------------------------------------------------------------------
* Modulator and load
* ------------------------------------------------------------------------------
Xtx      vdd  vdd18  0  bbip  bbin  bbqp  bbqn  lo1  lo2  lo3  lo4
+        ctune0  ctune1  ctune2  ctune3  ctune4  vth  rfout  det  flag  trim0  trim1  trim2
+        spoquad
Rload    rfout    0        50
Cflag    flag     0        10f
