Spoquad driver two-port stability, TIA input to rfout
* ==============================================================================
* drvstab.sp  Edwards-Sinsky mu of the tuned driver and transformer
* ==============================================================================
.include benches/tune_table.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Vdd18   vdd18  0      {vdd18}

* The sinks are ideal so that the -Gm1 output stays outside the two-port. They
* are set to the core's own current before the sweep.
Ip      vop    0      0
In      von    0      0

* tune code of this corner
Vct0    ct0    0      {vdd*tb0}
Vct1    ct1    0      {vdd*tb1}
Vct2    ct2    0      {vdd*tb2}
Vct3    ct3    0      {vdd*tb3}
Vct4    ct4    0      {vdd*tb4}

* ------------------------------------------------------------------------------
* Port 1, differential through an ideal balun
* ------------------------------------------------------------------------------
* The controlled sources form a 1:1 transformer with a floating secondary, so
* the bias sinks alone set the common mode of vop and von.
Vport1  p1     0      dc 0   ac 1   portnum 1  z0 50
Ebalun  vop    bal    p1     0      1
Vsense  bal    von    0
Fbalun  p1     0      Vsense -1

* ------------------------------------------------------------------------------
* Driver, tank and port 2
* ------------------------------------------------------------------------------
Xtia    vdd18  0      vop    von    drp    drn  spq_tia
Xbank   vdd    0      drp    drn    ct0    ct1  ct2  ct3  ct4  spq_ctune
Xcoil   drp    drn    vdd18  rfout  0      spq_xfmr
Cdet    rfout  0      50f
Vport2  rfout  0      dc 0   ac 0   portnum 2  z0 50

* ------------------------------------------------------------------------------
* Bias copy
* ------------------------------------------------------------------------------
* A separate copy of the bias, core and driver gives the -Gm1 current of this
* corner. Its LO pins sit at vdd, so every switch is closed and no capacitor
* plate floats at the operating point.
Vbb     bbs    0      0.15
Rbip    bbs    bbip   50
Rbin    bbs    bbin   50
Rbqp    bbs    bbqp   50
Rbqn    bbs    bbqn   50
Xbias   vdd    0      vbn    vbp    spq_bias
Xfmod   vdd  vdd18  0  vbn  bbip  bbin  bbqp  bbqn  vdd  vdd  vdd  vdd  cop  con
+       trim0  trim1  trim2                         spq_fmod
Vtr0     trim0    0        {vdd*tz0}
Vtr1     trim1    0        {vdd*tz1}
Vtr2     trim2    0        {vdd*tz2}
Vgmp    cop    rop    0
Vgmn    con    ron    0
Xtiab   vdd18  0      rop    ron    rdp    rdn  spq_tia
Xcoilb  rdp    rdn    vdd18  rrf    0      spq_xfmr
Rrf     rrf    0      50

.control
* The sp analysis keeps every node, because a save list leaves it no S data

* core current, read from the copy
op
let ibias_p = -i(vgmp)
let ibias_n = -i(vgmn)
let ibias_ma = 1e3*(ibias_p + ibias_n)/2
echo ibias_ma = $&ibias_ma
if ibias_ma < 1 or ibias_ma > 40
  echo core current out of range, no stability figures
  quit 1
end
alter ip dc = $&ibias_p
alter in dc = $&ibias_n

* sweep to 100 GHz, with the 20 GHz end of the row that a decade sweep misses
* Far above the band s12 s21 vanishes and mu falls to its passive bound
* 1/|s22|, which tends to 1 as port 2 turns reactive. The least mu of a long
* sweep is therefore its end point, which says nothing about stability, so
* mu_min keeps the range of the row and the coupling margin covers the rest.
sp dec 50 10meg 100g
sp lin 1 20g 20g
foreach sweep sp1 sp2
  setplot $sweep
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu    = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
end
setplot sp1
let freq = real(frequency)

* least mu to 20 GHz
let band       = freq le 20e9
let mu_band    = mu*band + 1e3*(1 - band)
let mu_min     = vecmin(mu_band)
let mu_min_ghz = vecmax((mu_band le mu_min)*freq)/1e9
if sp2.mu < mu_min
  let mu_min     = sp2.mu
  let mu_min_ghz = 20
end
let mu_end = mu[length(mu) - 1]
echo mu_min = $&mu_min
echo mu_min_ghz = $&mu_min_ghz
echo mu_end = $&mu_end

* coupling margin
* With s22 - delta s11* = s22 (1 - |s11|^2) + s12 s21 s11*, mu exceeds 1
* wherever (1 - |s11|^2)(1 - |s22|) > |s12 s21| (1 + |s11|). The margin is
* that ratio in dB, so a positive least value over the sweep keeps mu above 1
* at every frequency of it, and an end value above the least shows that the
* least lies inside.
let loss           = (1 - mag(s_1_1)^2)*(1 - mag(s_2_2))
let couple         = mag(s_1_2*s_2_1)*(1 + mag(s_1_1))
let margin         = db(loss/couple)
let margin_min_db  = vecmin(margin)
let margin_min_ghz = vecmax((margin le margin_min_db)*freq)/1e9
let margin_end_db  = margin[length(margin) - 1]
echo margin_min_db = $&margin_min_db
echo margin_min_ghz = $&margin_min_ghz
echo margin_end_db = $&margin_end_db

* input resistance per side at the carrier
sp lin 1 1448.5meg 1448.5meg
let zin = 50*(1 + s_1_1)/(1 - s_1_1)
let rin_ohm = real(zin)/2
echo rin_ohm = $&rin_ohm
.endc

.end
