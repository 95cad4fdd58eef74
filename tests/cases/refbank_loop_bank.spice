.subckt copier vdd vss in out hold half nb nc pb pc
Xf1 out in vss vss sg13_lv_nmos w=1u l=1u
.ends copier
.subckt refbank vdd vss iref half nb nc pb pc
Xrc iref iref rd vss sg13_lv_nmos w=8u l=1u ng=4 m=1
Xf pb iref nb vss sg13_lv_nmos w=8u l=1u ng=4 m=1
Xzr cz iref vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1
.ends refbank
