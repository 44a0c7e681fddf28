Spoquad LO buffers driving the filter-modulator switch gates
* ==============================================================================
* lobuf.sp  LO phase gap, pulse width, edges and buffer power
* ==============================================================================
.include benches/tune_table.inc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* v_cross sits below the lv NMOS threshold at every corner (0.36 V at ff_hot
* and 0.44 V at tt, with the source at 0 V). There a 20 um switch with 0.1 V
* across it passes at most 32 uA, and the switch sources sit at 0.02 V or more.
.param f_lo     = 1448.5e6
.param t_lo     = {1/f_lo}
.param v_cross  = 0.35

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvdd     vdd      0        {vdd}
Vvdd18   vdd18    0        {vdd18}

* one sense per buffer, for its own power
Vsup1    vdd      vlo1     0
Vsup2    vdd      vlo2     0
Vsup3    vdd      vlo3     0
Vsup4    vdd      vlo4     0

* ------------------------------------------------------------------------------
* LO phases, 50 ohm sources with 30 ps edges
* ------------------------------------------------------------------------------
* As in the modulator stimulus, each phase rests high and they fall in turn, so
* no plate floats at the operating point and the third period is steady.
Vlo1     los1     0        pulse({vdd} 0 {0.25*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo2     los2     0        pulse({vdd} 0 {0.50*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo3     los3     0        pulse({vdd} 0 {0.75*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo4     los4     0        pulse({vdd} 0 {1.00*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Rlo1     los1     lo1      50
Rlo2     los2     lo2      50
Rlo3     los3     lo3      50
Rlo4     los4     lo4      50

* ------------------------------------------------------------------------------
* Buffers and their load
* ------------------------------------------------------------------------------
Xbuf1    vlo1     0        lo1      l1       trim2    spq_lobuf
Xbuf2    vlo2     0        lo2      l2       trim2    spq_lobuf
Xbuf3    vlo3     0        lo3      l3       trim2    spq_lobuf
Xbuf4    vlo4     0        lo4      l4       trim2    spq_lobuf

* The switch gates see their sources and drains near the baseband common mode,
* as in the modulator, so the real core sits behind them.
Vbb      bbs      0        0.15
Rbip     bbs      bbip     50
Rbin     bbs      bbin     50
Rbqp     bbs      bbqp     50
Rbqn     bbs      bbqn     50
Xbias    vdd      0        vbn      vbp      spq_bias
Xfmod    vdd  vdd18  0  vbn  bbip  bbin  bbqp  bbqn  l1  l2  l3  l4  vop  von
+        trim0  trim1  trim2                        spq_fmod
Vtr0     trim0    0        {vdd*tz0}
Vtr1     trim1    0        {vdd*tz1}
Vtr2     trim2    0        {vdd*tz2}
Xtia     vdd18    0        vop      von      drp      drn      spq_tia
Xbank    vdd      0        drp      drn      ct0  ct1  ct2  ct3  ct4  spq_ctune
Xcoil    drp      drn      vdd18    rfout    0        spq_xfmr
Rload    rfout    0        50

* tune code of this corner
Vct0     ct0      0        {vdd*tb0}
Vct1     ct1      0        {vdd*tb1}
Vct2     ct2      0        {vdd*tb2}
Vct3     ct3      0        {vdd*tb3}
Vct4     ct4      0        {vdd*tb4}

* settings read by the analysis
Vperiod  period   0        {t_lo}
Vlevel   level    0        {v_cross}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A 1 ps step moved every edge figure by under 0.03 ps and the power by under
* 0.02 % against 0.5 ps, and takes half the time.
.control
save v(vdd) v(period) v(level) v(l1) v(l2) v(l3) v(l4) i(vsup1) i(vsup2) i(vsup3) i(vsup4)
tran 1p 4.2n 0 1p

let period = v(period)[0]
let cross  = v(level)[0]
let low    = 0.1*v(vdd)[0]
let half   = 0.5*v(vdd)[0]
let high   = 0.9*v(vdd)[0]

* edges of each phase over periods 3 and 4
* Phase k falls at about k/4 of a period and phase k+1 rises with it, so every
* search starts an eighth of a period early. A failed measure keeps its old
* value, so each is preset to one that fails the figure.
let gap_min     = 1
let width_min   = 1
let width_max   = 0
let width50_min = 1
let width50_max = 0
let rise_max    = 0
let fall_max    = 0
let cycle = 3
while cycle < 5
  let phase = 1
  while phase < 5
    let next = phase + 1
    if next > 4
      let next = 1
    end
    let start    = (cycle + phase/4 - 0.125)*period
    let start_on = start - 0.25*period

    * gap at the crossing level
    let t_off = 1
    let t_on  = -1
    meas tran t_off when v(l$&phase)=$&cross fall=1 td=$&start
    meas tran t_on  when v(l$&next)=$&cross  rise=1 td=$&start
    let gap = t_on - t_off
    if gap < gap_min
      let gap_min = gap
    end

    * pulse at the crossing level and at vdd/2
    let t_up   = 1
    let t_up50 = 1
    let t_dn50 = -1
    meas tran t_up   when v(l$&phase)=$&cross rise=1 td=$&start_on
    meas tran t_up50 when v(l$&phase)=$&half  rise=1 td=$&start_on
    meas tran t_dn50 when v(l$&phase)=$&half  fall=1 td=$&start
    let width   = t_off - t_up
    let width50 = t_dn50 - t_up50
    if width < width_min
      let width_min = width
    end
    if width > width_max
      let width_max = width
    end
    if width50 < width50_min
      let width50_min = width50
    end
    if width50 > width50_max
      let width50_max = width50
    end

    * edges, 10 to 90 %
    let t_r10 = -1
    let t_r90 = 1
    let t_f90 = -1
    let t_f10 = 1
    meas tran t_r10 when v(l$&phase)=$&low  rise=1 td=$&start_on
    meas tran t_r90 when v(l$&phase)=$&high rise=1 td=$&start_on
    meas tran t_f90 when v(l$&phase)=$&high fall=1 td=$&start
    meas tran t_f10 when v(l$&phase)=$&low  fall=1 td=$&start
    let rise = t_r90 - t_r10
    let fall = t_f10 - t_f90
    if rise > rise_max
      let rise_max = rise
    end
    if fall > fall_max
      let fall_max = fall
    end
    let phase = phase + 1
  end
  let cycle = cycle + 1
end

* buffer power over periods 3 and 4
let t_begin   = 3*period
let t_end     = 5*period
let power_max = 0
let phase = 1
while phase < 5
  let draw = v(vdd)*i(vsup$&phase)
  let lo_power = 1
  meas tran lo_power avg draw from=$&t_begin to=$&t_end
  if lo_power > power_max
    let power_max = lo_power
  end
  let phase = phase + 1
end

let lo_gap_ps         = gap_min*1e12
let lo_width_min_ps   = width_min*1e12
let lo_width_max_ps   = width_max*1e12
let lo_width50_min_ps = width50_min*1e12
let lo_width50_max_ps = width50_max*1e12
let lo_rise_ps        = rise_max*1e12
let lo_fall_ps        = fall_max*1e12
let lo_power_mw       = power_max*1e3
echo lo_gap_ps = $&lo_gap_ps
echo lo_width_min_ps = $&lo_width_min_ps
echo lo_width_max_ps = $&lo_width_max_ps
echo lo_width50_min_ps = $&lo_width50_min_ps
echo lo_width50_max_ps = $&lo_width50_max_ps
echo lo_rise_ps = $&lo_rise_ps
echo lo_fall_ps = $&lo_fall_ps
echo lo_power_mw = $&lo_power_mw
.endc

.end
