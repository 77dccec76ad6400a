* title
Xdut a 0 b ldo_core
Xtwo c 0 d ldo_core
.end
