.subckt dccsense ckm ckmb avgp avgn vdd vss

* two equal rc sections per phase put the slow pole near 50 ns and the ripple far under 1 mV, which one section cannot do in 400 ns
* res_high_po is used because its model is linear, so the settled outputs are the means of the clock pins

* ckm phase
xrp1 ckm avgp1 vss sky130_fd_pr__res_high_po w=0.69 l=41 $ 20 kohm, about 45 uA peak from the clock pin
xcp1 avgp1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 20 ns with xrp1
xrp2 avgp1 avgp vss sky130_fd_pr__res_high_po w=0.69 l=41 $ same as rp1, equal sections for the shortest settling at this ripple
xcp2 avgp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the comparator kickback to a few mV

* ckmb phase
xrn1 ckmb avgn1 vss sky130_fd_pr__res_high_po w=0.69 l=41 $ same as rp1
xcn1 avgn1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ same as cp1
xrn2 avgn1 avgn vss sky130_fd_pr__res_high_po w=0.69 l=41 $ same as rp2
xcn2 avgn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ same as cp2

.ends dccsense
