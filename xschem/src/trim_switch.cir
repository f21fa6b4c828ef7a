* ------------------------------------------------------------------------------
* trim_switch.cir   unit switch at a bank unit's bottom plate
* ------------------------------------------------------------------------------
.subckt trim_switch bot gate vss
* switch
XMS   bot gate vss vss nfet_01v8 W=0.84 L=0.15 ; Ron about 1 kOhm, so omega Ron Cu stays near 3e-4; junction under 1 % of Cu
.ends
