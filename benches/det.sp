Spoquad detector and comparator at -2 and -17 dBm from 50 ohm
* ==============================================================================
* det.sp  Detector window and comparator flags, 50 ohm port
* ==============================================================================

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* amp_open is the source peak that delivers -2 dBm into the 50 ohm
* termination. vth_level is the tt idle level plus the geometric mean of the
* idle-subtracted -2 and -17 dBm outputs at tt, and is kept at every corner.
.param f_tone    = 1456.5e6
.param amp_open  = {2*sqrt(2*50*1e-3*pow(10, -0.2))}
.param vth_level = 0.12

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vvdd     vdd      0        {vdd}
Vsense   vdd      vdd_det  0
Xbias    vdd      0        vbn  vbp  spq_bias

* wire loads
XCwn     vbn      0        cparasitic  c=100f
XCwp     vbp      0        cparasitic  c=100f

* ------------------------------------------------------------------------------
* Tone port
* ------------------------------------------------------------------------------
* Idle to 150 ns, -17 dBm to 450 ns, -2 dBm to 750 ns, then idle again. The
* level changes over 2 ns. B-source pwl takes literal points only and a second
* pwl in the same expression gave wrong levels, so one pwl carries the -17 dBm
* level as 10^(-15/20) of amp_open. Its last point is held far out because pwl
* extrapolates past its end.
Btone    tone     0        V = amp_open * sin(2*pi*f_tone*time) *
+                          pwl(time, 0,0, 150n,0, 152n,0.1778279, 450n,0.1778279,
+                                    452n,1, 750n,1, 752n,0, 10u,0)
Vac      tone     src      dc 0  ac 1
Rsrc     src      rf       50
Rterm    rf       0        50
Vprobe   rf       rfin     0

* ------------------------------------------------------------------------------
* Detector and comparator
* ------------------------------------------------------------------------------
Xdet     vdd_det  0        vbn  vbp  rfin  det  spq_det
Xcmp     vdd_det  0        vbn  vbp  det   vth  flag  spq_cmp

* threshold
Vvth     vth_set  0        {vth_level}
Rvth     vth_set  vth      10k

* sequencer input and wiring
Cflag    flag     0        10f
XCwd     det      0        cparasitic  c=20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(vdd) v(det) v(flag) v(vth) i(vsense)
tran 10p 1050n 0 30p
wrdata det.txt v(det) v(vth) v(flag)

* levels, each over the last 100 ns of its interval
meas tran det_idle      avg  v(det)     from=50n   to=150n
meas tran det_lo        avg  v(det)     from=350n  to=450n
meas tran det_hi        avg  v(det)     from=650n  to=750n
meas tran det_end       avg  v(det)     from=950n  to=1050n
meas tran vth_avg       avg  v(vth)     from=50n   to=1050n
meas tran idle_current  avg  i(vsense)  from=50n   to=150n
meas tran det_top       max  v(det)     from=650n  to=750n
meas tran det_bottom    min  v(det)     from=650n  to=750n

* flags, held over the whole window
let vmid = v(vdd)[0]/2
meas tran flag_lo       max  v(flag)    from=350n  to=450n
meas tran flag_hi       min  v(flag)    from=650n  to=750n
let flags_ok = (flag_lo lt vmid) + (flag_hi gt vmid)

* flag latency from the -2 dBm step, the last sample still low
let rising  = (time ge 450n) and (time le 750n)
let low     = v(flag) lt vmid
let flag_delay_ns = 1e9*(vecmax(time*rising*low) - 450n)

* window
* A detector that does not rise at -17 dBm has no window, and delta_db is
* then printed as 0 so that the row fails.
let rise_lo = det_lo - det_idle
let rise_hi = det_hi - det_idle
let delta_db = 0
if rise_lo > 0
  if rise_hi > 0
    let delta_db = 10*log10(rise_hi/rise_lo)
  end
end
let margin_hi_mv = 1e3*(det_hi - vth_avg)
let margin_lo_mv = 1e3*(vth_avg - det_lo)

* settling
* Each step is judged from its start to the end of its interval, against
* 10% of its own size. The last sample outside the band ends the settling.
let start = vector(3)
let stop  = vector(3)
let final = vector(3)
let first = vector(3)
let start[0] = 150n
let stop[0]  = 450n
let first[0] = det_idle
let final[0] = det_lo
let start[1] = 450n
let stop[1]  = 750n
let first[1] = det_lo
let final[1] = det_hi
let start[2] = 750n
let stop[2]  = 1050n
let first[2] = det_hi
let final[2] = det_end
let det_settle_ns = 0
let step = 0
while step < 3
  let band    = 0.1*abs(final[step] - first[step])
  let inside  = (time ge start[step]) and (time le stop[step])
  let outside = abs(v(det) - final[step]) gt band
  let last    = vecmax(time*inside*outside)
  let settle  = 1e9*(last - start[step])
  if settle > det_settle_ns
    let det_settle_ns = settle
  end
  let step = step + 1
end

* report
let det_idle_mv   = 1e3*det_idle
let det_lo_mv     = 1e3*det_lo
let det_hi_mv     = 1e3*det_hi
let vth_mv        = 1e3*vth_avg
let det_ripple_mv = 1e3*(det_top - det_bottom)
let power_uw      = 1e6*v(vdd)[0]*idle_current
print delta_db
print flags_ok
print margin_hi_mv
print margin_lo_mv
print det_settle_ns
print flag_delay_ns
print det_idle_mv
print det_lo_mv
print det_hi_mv
print vth_mv
print det_ripple_mv
print power_uw

* input capacitance at the tone
save v(rfin) i(vprobe)
ac lin 1 1456.5e6 1456.5e6
let cin_ff = 1e15*imag(i(vprobe)/v(rfin))/(2*pi*1456.5e6)
print cin_ff
.endc

.end
