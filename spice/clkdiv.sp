.subckt clkdiv ck ck800 ck400 ck200 ck100 ck800b ck400b ck200b ck100b vdd vss

* ripple chain, each stage toggles on the rising edge of its input
xdiv800 ck ck800 ck800b vdd vss div2
xdiv400 ck800 ck400 ck400b vdd vss div2
xdiv200 ck400 ck200 ck200b vdd vss div2
xdiv100 ck200 ck100 ck100b vdd vss div2

.ends clkdiv
