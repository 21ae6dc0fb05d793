.subckt cmlmux a ab b bb ck ckb tail op on vdd vss

* data pairs
* 64 um lvt: its vgs at 13 mA sets the tail near 0.35 V at ss, enough for the sinks, while keeping the dip at each clock crossing small
xa on a sa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xab op ab sa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xb on b sb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xbb op bb sb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* clock pair
* 160 um lvt, about 0.12 V drop at 13 mA, ss
xck sa ck tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xckb sb ckb tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* clock feedthrough cancellation
* half-width dummies with drain and source tied, driven by the opposite phase, cancel the gate-drain charge the clock pair pumps into sa and sb
* without them the post mux at small tap codes passes most of its current in bursts at the clock edges, on the wrong side
xna sa ckb sa vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xnb sb ck sb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

.ends cmlmux
