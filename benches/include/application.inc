* application circuit: each supply through its bond wire and pad, the grounds through
* several down bonds each to the exposed pad; the bench's sources drive vdd_rf_source and vdd_source
rfeedrf vdd_rf_source vdd_rf_bond 0.1
lfeedrf vdd_rf_bond vdd_rf 1n
rfeed vdd_source vdd_bond 0.1
lfeed vdd_bond vdd 1n
lbondvss vss 0 0.1n
lbondls vss_ls 0 0.1n
