.subckt predrv in inb out outb vdd vss

* output stage size
.param wn=16 wp=36

* cross-fed inverters
* each output is driven from the opposite input, so out follows in through a single stage
xoutp out inb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 30 ps 20-80 rise at ss into a mux data gate of the drawn tx_out; only 2.25 times the nmos, so the trip point sits low enough for the slow retime rise and out and outb cross within 3 ps at ss
xoutn out inb vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ 24 ps 20-80 fall at ss into the same gate, lvt so the fall no longer trails the rise there
xoutbp outb in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ same as out
xoutbn outb in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ same as out

.ends
