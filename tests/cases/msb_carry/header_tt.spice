* Level-1 transistors in place of the kit's models, for quick runs of the deck
.model nlevel1 nmos level=1 vto=0.5 kp=200u
.model plevel1 pmos level=1 vto=-0.5 kp=80u
.temp 25
.param vdd=1.8
