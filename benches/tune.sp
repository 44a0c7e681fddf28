Spoquad output tank swept over the 32 ctune codes
* ==============================================================================
* tune.sp  Tank peak and 1456.5 MHz gain for every ctune code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vdd18    vdd18   0       {vdd18}

* ------------------------------------------------------------------------------
* -Gm1 stand-in
* ------------------------------------------------------------------------------
* The bias sinks carry a unit AC current in antiphase. The output impedance is
* that of an lv NMOS of about 300 um at 9 mA, and its resistor is AC-coupled so
* that the TIA still takes exactly 9 mA per side.
Ip       vop     0       dc 9m  ac 1 0
In       von     0       dc 9m  ac 1 180
Routp    vop     blockp  250
Routn    von     blockn  250
Cblockp  blockp  0       1n
Cblockn  blockn  0       1n
Coutp    vop     0       0.8p
Coutn    von     0       0.8p

* ------------------------------------------------------------------------------
* Driver and tank
* ------------------------------------------------------------------------------
Xtia     vdd18   0       vop    von    drp    drn  spq_tia
Xbank    vdd     0       drp    drn    ct0    ct1  ct2  ct3  ct4  spq_ctune
Xcoil    drp     drn     vdd18  rfout  0      spq_xfmr

* antenna port and detector
Rload    rfout   0       50
Cload    rfout   0       50f

* code, set by the loop below
Vct0     ct0     0       0
Vct1     ct1     0       0
Vct2     ct2     0       0
Vct3     ct3     0       0
Vct4     ct4     0       0

.control
save v(rfout) v(vdd)

op
let supply = v(vdd)
setplot const
let level = op1.supply
let code = 0

while code < 32
  setplot const

  * ctune bits from the code
  let rest = code
  let bit = 0
  while bit < 5
    let high = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let drive = high*level
    alter vct{$&bit} dc = $&drive
    let bit = bit + 1
  end
  if code < 10
    set tag = "0$&code"
  else
    set tag = "$&code"
  end

  * peak and gain, with point 913 on 1456.5 MHz
  ac lin 2001 1g 2g
  let zt = mag(v(rfout))
  let top = zt ge vecmax(zt)
  let fres = vecmax(top*real(frequency))/1e6
  let gain = db(zt[913])
  echo fres_c{$tag}_mhz = $&fres
  echo gain_c{$tag}_db = $&gain

  setplot const
  let code = code + 1
  destroy all
end
.endc

.end
