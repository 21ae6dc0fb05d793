dccsense dc transfer, both clock pins held at mid-rail

.include @HEADER@
.include @NETLIST@

xsense mid mid avgp avgn vdd vss dccsense
vmid mid 0 {vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0

.control
set num_threads=1
op
let transfer_p = v(avgp) / v(mid)
let transfer_n = v(avgn) / v(mid)
echo "sense_transfer $&transfer_p $&transfer_n"
rusage all
.endc

.end
