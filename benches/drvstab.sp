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

* The sinks are ideal so that the -Gm1 output stays outside the two-port
Ip      vop    0      9m
In      von    0      9m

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

.control
* The sp analysis keeps every node, because a save list leaves it no S data

* sweep, with the end point that a decade sweep stops short of
sp dec 50 10meg 20g
sp lin 1 20g 20g

* stability factor
foreach sweep sp1 sp2
  setplot $sweep
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
end
let mu_min = vecmin(sp1.mu)
let mu_min_ghz = vecmax((sp1.mu le mu_min)*real(sp1.frequency))/1e9
if sp2.mu < mu_min
  let mu_min = sp2.mu
  let mu_min_ghz = 20
end
echo mu_min = $&mu_min
echo mu_min_ghz = $&mu_min_ghz

* input resistance per side at the carrier
sp lin 1 1448.5meg 1448.5meg
let zin = 50*(1 + s_1_1)/(1 - s_1_1)
let rin_ohm = real(zin)/2
echo rin_ohm = $&rin_ohm
.endc

.end
