* known loads in place of the comparator: an inverter on the strobe charging 20 fF on MATCH from the comparator's supply, and 1 fF from each input to the strobe
.subckt tcam_comparator ml vref strobeb match vdd vss
Xload_n match strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xload_p match strobeb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cload match vss 20f
Cml ml strobeb 1f
Cref vref strobeb 1f
.ends tcam_comparator
* the bias cell as a V_ref source on 0.7 pF through 1 MOhm, so the strobe's kick stays on the capacitor
.subckt tcam_bias vbias vref vdet vdd vss
Vsource source vss 0.15
Rsource source vref 1meg
Cref vref vss 0.7p
Vbias vbias vss 0.5
Vdet vdet vss 0.1
.ends tcam_bias
.end
