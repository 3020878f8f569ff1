* application circuit: each supply through its bond wire and pad, the grounds through
* several down bonds each to the exposed pad; the bench's sources drive vdd_rf_source and vdd_source
rfeedrf vdd_rf_source vdd_rf_bond 0.1
lfeedrf vdd_rf_bond vdd_rf 1n
rfeed vdd_source vdd_bond 0.1
lfeed vdd_bond vdd 1n

* both groups of down bonds land on the exposed pad, which reaches the board through its vias,
* and neighbouring bonds couple; seen from the two pins this is a t network with 70 ph each
* and 50 ph shared
lbondvss vss epad 0.1n
lbondls vss_ls epad 0.1n
kbond lbondvss lbondls 0.3
lpad epad 0 20p
