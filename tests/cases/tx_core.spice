* ==============================================================================
* tx_core.spice  Core stub with one C_B for the tx figure tests
* ==============================================================================
.subckt spq_fmod cbp1 vss
XCBP1  cbp1   vss               cap_cmim      w=25u   l=25u             ; 0.94 pF
.ends spq_fmod
