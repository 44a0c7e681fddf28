Spoquad bias start-up from a supply ramp
* ==============================================================================
* startup.sp  Supplies ramped from zero, reference start-up
* ==============================================================================
.include benches/tune_table.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvdd     vdd     0         pwl(0 0 1u {vdd})
Vvdd18   vdd18   0         pwl(0 0 1u {vdd18})
Vhalf    half    0         pwl(0 0 1u {vdd/2})

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
Vsense   vdd     vdd_bias  0
Xbias    vdd_bias  0         vbn   vbp  spq_bias

* wire loads
* The vbp load goes to vdd, the rail that holds the PMOS off on the ramp, to
* avoid the ramp coupling the core on and hiding a dead start-up.
XCwn     vbn     0         cparasitic  c=300f
XCwp     vbp     vdd       cparasitic  c=300f

* mirror fan-out
Vread    half    drain     0
XMread   drain   vbn   0    0    sg13_lv_nmos  w=4u  l=1u  ng=1         ; unit sink, read through Vread
XMfann   half    vbn   0    0    sg13_lv_nmos  w=4u  l=1u  ng=1  m=5    ; det, cmp and spare vbn gates
XMfanp   half    vbp   vdd  vdd  sg13_lv_pmos  w=8u  l=1u  ng=1  m=5    ; vbp gates

* ------------------------------------------------------------------------------
* -Gm1 stack
* ------------------------------------------------------------------------------
* Baseband pins sit at their common mode through 50 ohm and the LO is held low,
* so every switch is open while the bias comes up.
Vbb      bbs      0         pwl(0 0 1u 0.15)
Rbip     bbs      bbip      50
Rbin     bbs      bbin      50
Rbqp     bbs      bbqp      50
Rbqn     bbs      bbqn      50
Xfmod    vdd  vdd18  0  vbn  bbip  bbin  bbqp  bbqn  0  0  0  0  vop  von
+        trim0  trim1  trim2  spq_fmod
Vtr0     trim0    0        pwl(0 0 1u {vdd*tz0})
Vtr1     trim1    0        pwl(0 0 1u {vdd*tz1})
Vtr2     trim2    0        pwl(0 0 1u {vdd*tz2})
Xtia     vdd18  0  vop  von  drp  drn                  spq_tia
Xxfmr    drp  drn  vdd18  rfout  0                     spq_xfmr
Rload    rfout    0         50

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(vdd) i(vsense) i(vread) v(vop) v(von)
tran 1n 4u uic

* reference figures
* The 1 uA crossing proves the core left the zero state. Every figure rests on
* it, so a reference that never starts prints nothing and the run fails.
let bias_power = v(vdd)*i(vsense)
meas tran iref_end   avg   i(vread)    from=3.5u  to=4u
meas tran power_end  avg   bias_power  from=3.5u  to=4u
meas tran alive_at   when  i(vread)=1u            rise=1
let on_level = 0.9*iref_end
meas tran on_at      when  i(vread)=$&on_level    rise=1
let iref_ua     = iref_end*1e6   + 0*alive_at
let iref_on_ns  = on_at*1e9      + 0*alive_at
let bias_pwr_uw = power_end*1e6  + 0*alive_at
print iref_ua
print iref_on_ns
print bias_pwr_uw

* stack figures
* The -Gm1 drains are the highest lv drain-source voltages of the stack. Their
* peak while the bias is still off must stay under the 1.5 V lv limit.
let vd_gm1 = max(v(vop), v(von))
meas tran gm1_vds_peak  max  vd_gm1                from=0     to=4u
meas tran vop_end       avg  v(vop)                from=3.5u  to=4u
let gm1_vds_max_v = gm1_vds_peak + 0*alive_at
let vo_settled_v  = vop_end      + 0*alive_at
print gm1_vds_max_v
print vo_settled_v
.endc

.end
