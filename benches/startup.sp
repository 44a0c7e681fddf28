Spoquad bias start-up from a supply ramp
* ==============================================================================
* startup.sp  Supplies ramped from zero, reference start-up
* ==============================================================================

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
XMfann   half    vbn   0    0    sg13_lv_nmos  w=4u  l=1u  ng=1  m=19   ; rest of the vbn gates
XMfanp   half    vbp   vdd  vdd  sg13_lv_pmos  w=8u  l=1u  ng=1  m=5    ; vbp gates

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(vdd) i(vsense) i(vread)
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
.endc

.end
