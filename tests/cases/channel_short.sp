* the bench channel made 30 % shorter (benches/channel.sp with every section at 0.7 of its length),
* a test input for the lane's clock phase check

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

* admittances scale with the section's length
.subckt channel_shunt a part=1
c0 a 0 {part*40f}
r1 a 1 {3652/part}
c1 1 0 {part*435.8f}
r2 a 2 {2315/part}
c2 2 0 {part*137.5f}
r3 a 3 {228.5/part}
c3 3 0 {part*278.6f}
r4 a 4 {49.39/part}
c4 4 0 {part*268.5f}
.ends channel_shunt

.subckt channel_ladder a b
xs0 a 1 channel_series part=0.35
xp1 1 channel_shunt part=0.7
xs1 1 2 channel_series part=0.7
xp2 2 channel_shunt part=0.7
xs2 2 3 channel_series part=0.7
xp3 3 channel_shunt part=0.7
xs3 3 4 channel_series part=0.7
xp4 4 channel_shunt part=0.7
xs4 4 5 channel_series part=0.7
xp5 5 channel_shunt part=0.7
xs5 5 6 channel_series part=0.7
xp6 6 channel_shunt part=0.7
xs6 6 7 channel_series part=0.7
xp7 7 channel_shunt part=0.7
xs7 7 8 channel_series part=0.7
xp8 8 channel_shunt part=0.7
xs8 8 9 channel_series part=0.7
xp9 9 channel_shunt part=0.7
xs9 9 10 channel_series part=0.7
xp10 10 channel_shunt part=0.7
xs10 10 b channel_series part=0.35
.ends channel_ladder

* 0.7 of the bench channel's 0.8 ns, of which the ladder carries 14 ps
.subckt channel inp inn outp outn
xladderp inp 1 channel_ladder
xladdern inn 2 channel_ladder
tlinep 1 0 outp 0 z0=50 td=0.546n rel=10
tlinen 2 0 outn 0 z0=50 td=0.546n rel=10
.ends channel

.subckt txpad p n
cpadp p 0 200f
cpadn n 0 200f
.ends txpad

.subckt rxpad p n
cpadp p 0 200f
cpadn n 0 200f
rterm p n 100
.ends rxpad
