* bench harness: front end, column line

* front end: signal current in parallel with 100 MOhm and 50 fF
.subckt front_end out vss supply params: current=0
isignal supply out {current}
rfront out vss 100meg
cfront out vss 50f
.ends front_end

* column line: 1 mm of Metal2, about 100 ohm and 200 fF
.subckt column_line near far vss
xwire near far vss rsil w=1u l=13u
xload far vss cparasitic c=200f
.ends column_line
