.subckt predrv in inb out outb vdd vss

* output stage size
* retune wn and wp together when the cmlmux reports its data gate load, holding wp/wn near 3.3
.param wn=4.5 wp=15

* cross-fed inverters
* each output is driven from the opposite input, so out follows in through a single stage
xoutp out inb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ rise into 40 fF, keeps the ff crossing at mid-rail
xoutn out inb vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ fall into 40 fF under 60 ps at ss
xoutbp outb in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ same as out
xoutbn outb in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ same as out

.ends
