Known answers for the charge bench's measurements: 20 uA into the line, a 0.5 pF line held through 1 kOhm, kicks of 10 fF and 40 fF onto vbias, and 10 fF on chgb

.lib cornerMOSlv.lib mos_tt
.subckt known_bias vref vss
Vreference vref vss 0.15
Xstack1_bottom vref vref vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends known_bias
Xbias vref 0 known_bias
Vsupply vdd 0 1.08
Iknown vdd ml 20u
Vml ml 0 0.15
Vpre pre 0 pulse(0 1.08 100p 20p 20p 10n 20n)
Shold held 0 pre 0 hold
.model hold sw vt=0.54 ron=1k roff=1e12
Cheld held 0 0.5p
.ic v(held)=0.3
Vchgb chgb 0 pwl(0 1.08 10n 1.08 10.02n 0 10.5n 0 10.52n 1.08 200n 1.08 200.02n 0)
Vchgb_rest chgb_rest 0 pwl(0 1.08 10n 1.08 10.02n 0 10.5n 0 10.52n 1.08 200n 1.08 200.02n 0)
Ckick chgb vbias 10f
Ckick_rest chgb_rest vbias 30f
Cbias vbias 0 1p
Rbias vbias rest 50k
Vrest rest 0 0.42
Vchgb_line chgb_line 0 pwl(0 1.08 10n 1.08 10.02n 0 10.5n 0 10.52n 1.08 200n 1.08 200.02n 0)
Cgates chgb_line 0 10f
Fcopy chgb_charge 0 vchgb_line 1
Ccopy chgb_charge 0 1p
Rcopy chgb_charge 0 1t
