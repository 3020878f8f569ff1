* reference sink as a kit nmos mirror, fed by an ideal current at in
.subckt iref_sink out in vss

* cascoded, because a plain mirror of this kit's nmos gives 16 to 22 percent more current
* at the pin's 0.5 to 0.8 V than at its diode; this one moves 2 percent and holds from 0.25 V
vsense in inner 0
fbias 0 bias vsense 1
xbias bias bias vss vss sg13_lv_nmos w=40u l=1u ng=4 ; a fifth of the width puts the cascode sources near vdsat
xcasin inner bias diode_drain vss sg13_lv_nmos w=200u l=1u ng=20
xdiode diode_drain inner vss vss sg13_lv_nmos w=200u l=1u ng=20 ; 2.5 uA/um, vdsat near 0.12 V
xcasout out bias mirror_drain vss sg13_lv_nmos w=200u l=1u ng=20
xmirror mirror_drain inner vss vss sg13_lv_nmos w=200u l=1u ng=20
rleak out vss 1meg
.ends iref_sink
