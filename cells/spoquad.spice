* ==============================================================================
* spoquad.spice  Transmit modulator and driver, top level
* ==============================================================================
.subckt spoquad vdd vdd18 vss bbip bbin bbqp bbqn lo1 lo2 lo3 lo4
+ ctune0 ctune1 ctune2 ctune3 ctune4 vth rfout det flag trim0 trim1 trim2

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias   vdd  vss  vbn  vbp                                   spq_bias

* ------------------------------------------------------------------------------
* LO buffers
* ------------------------------------------------------------------------------
Xlo1    vdd  vss  lo1  l1  trim2                             spq_lobuf
Xlo2    vdd  vss  lo2  l2  trim2                             spq_lobuf
Xlo3    vdd  vss  lo3  l3  trim2                             spq_lobuf
Xlo4    vdd  vss  lo4  l4  trim2                             spq_lobuf

* ------------------------------------------------------------------------------
* Filter-modulator and driver
* ------------------------------------------------------------------------------
Xfmod   vdd  vdd18  vss  vbn  bbip  bbin  bbqp  bbqn  l1  l2  l3  l4  vop  von
+       trim0  trim1  trim2                                  spq_fmod
Xtia    vdd18  vss  vop  von  drp  drn                       spq_tia
Xtune   vdd  vss  drp  drn  ctune0  ctune1  ctune2  ctune3  ctune4
+                                                            spq_ctune
Xxfmr   drp  drn  vdd18  rfout  vss                          spq_xfmr

* ------------------------------------------------------------------------------
* Level detector
* ------------------------------------------------------------------------------
Xdet    vdd  vss  vbn  vbp  rfout  det                       spq_det
Xcmp    vdd  vss  vbn  vbp  det  vth  flag                   spq_cmp

.ends spoquad
