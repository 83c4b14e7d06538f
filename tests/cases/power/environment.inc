* load of a small converter for the power bench tests
rload iout 0 37.5
.subckt unused a b
rinside a b 1k
.ends
