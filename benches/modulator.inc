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
