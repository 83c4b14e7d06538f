* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference current, sourced into IREF through its own impedance
iref 0 iref 100u
rirefsource iref 0 100meg
cirefsource iref 0 2p

* trim pins at the mid code 1000b
vtrimhigh trimhigh 0 {vddd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trimhigh trim3 1k

* doubly terminated video load
rload iout 0 37.5
cload iout 0 5p
