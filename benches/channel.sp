* fr-4 stripline channel, bench only

* ladder series arm
* The skin-effect units are r||l pairs with corners at 50 MHz, 300 MHz and 2 GHz.
* part=0.5 gives the half arms at the two ends of the ladder.
.subckt channel_series a b part=1
l0 a 1 {part*0.1n}
r0 1 2 {part*0.4}
r1 2 3 {part*2.831}
l1 2 3 {part*9.011n}
r2 3 4 {part*1.578}
l2 3 4 {part*0.8371n}
r3 4 b {part*12.46}
l3 4 b {part*0.9919n}
.ends channel_series

* ladder shunt arm
* The dielectric branches are series r-c with corners at 100 MHz, 500 MHz, 2.5 GHz and 12 GHz.
.subckt channel_shunt a
c0 a 0 40f
r1 a 1 3652
c1 1 0 435.8f
r2 a 2 2315
c2 2 0 137.5f
r3 a 3 228.5
c3 3 0 278.6f
r4 a 4 49.39
c4 4 0 268.5f
.ends channel_shunt

* one line, ten sections
.subckt channel_ladder a b
xs0 a 1 channel_series part=0.5
xp1 1 channel_shunt
xs1 1 2 channel_series
xp2 2 channel_shunt
xs2 2 3 channel_series
xp3 3 channel_shunt
xs3 3 4 channel_series
xp4 4 channel_shunt
xs4 4 5 channel_series
xp5 5 channel_shunt
xs5 5 6 channel_series
xp6 6 channel_shunt
xs6 6 7 channel_series
xp7 7 channel_shunt
xs7 7 8 channel_series
xp8 8 channel_shunt
xs8 8 9 channel_series
xp9 9 channel_shunt
xs9 9 10 channel_series
xp10 10 channel_shunt
xs10 10 b channel_series part=0.5
.ends channel_ladder

* differential channel, line alone
* The ladder carries the loss with only 20 ps of delay, and the lossless lines carry the rest
* of the 0.8 ns. Keep rel=10 on them, because the default breakpoints add about five times the timepoints.
.subckt channel inp inn outp outn
xladderp inp 1 channel_ladder
xladdern inn 2 channel_ladder
tlinep 1 0 outp 0 z0=50 td=0.78n rel=10
tlinen 2 0 outn 0 z0=50 td=0.78n rel=10
.ends channel

* near-end pads
.subckt txpad p n
cpadp p 0 200f
cpadn n 0 200f
.ends txpad

* far-end pads and receiver termination
.subckt rxpad p n
cpadp p 0 200f
cpadn n 0 200f
rterm p n 100
.ends rxpad
