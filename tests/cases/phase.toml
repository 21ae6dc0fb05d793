include = "signoff/lane.limits.toml"

# the lane at tap code 8 on the bench channel made 30 % shorter, for its clock phase check (finding R28),
# run by make phase and kept out of CI

[[cell]]
name = "clkrx"
schematic = "spice/clkrx.sp"

[[cell]]
name = "dcc"
schematic = "spice/dcc.sp"

[[cell]]
name = "clkbuf"
schematic = "spice/clkbuf.sp"

[[cell]]
name = "div2"
schematic = "spice/div2.sp"

[[cell]]
name = "mux2_tspc"
schematic = "spice/mux2_tspc.sp"

[[cell]]
name = "retime"
schematic = "spice/retime.sp"

[[cell]]
name = "predrv"
schematic = "spice/predrv.sp"

[[cell]]
name = "tx_out"
layout = "build/layout/tx_out.gds"
extracted = "build/extracted/tx_out_merged.spice"
schematic = ["spice/tx_out.sp", "spice/cmlmux.sp", "spice/tapsw.sp", "spice/zload.sp"]

[[cell]]
name = "tapdac"
schematic = "spice/tapdac.sp"

[[cell]]
name = "zload"
schematic = "spice/zload.sp"

[[cell]]
name = "bias"
schematic = "spice/bias.sp"

[[cell]]
name = "park_inv"
schematic = "spice/park_inv.sp"

[[cell]]
name = "zrep"
schematic = "spice/zrep.sp"

[[cell]]
name = "dccsense"
schematic = "spice/dccsense.sp"

[[cell]]
name = "cmpmux"
schematic = "spice/cmpmux.sp"

[[cell]]
name = "strongarm"
schematic = "spice/strongarm.sp"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"

[[bench]]
name = "phase"
command = "python3 benches/link.py lane --tap 8 --channel tests/cases/channel_short.sp"
cell = ["clkrx", "park_inv", "dcc", "clkbuf", "div2", "mux2_tspc", "retime", "predrv", "tx_out", "tapdac", "zload", "bias", "zrep", "dccsense", "cmpmux", "strongarm", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]
minutes = 75
