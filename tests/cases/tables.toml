include = "signoff/lane.limits.toml"

# the tables that the logic bench reads, made by make tables and make tables-hot and committed in
# tests/cases/tt and tests/cases/tt_hot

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
name = "sky130_fd_sc_hd__buf_2"

[[cell]]
name = "strongarm"
schematic = "spice/strongarm.sp"

[[cell]]
name = "cmpmux"
schematic = "spice/cmpmux.sp"

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"

[[cell]]
name = "zrep"
schematic = "spice/zrep.sp"

[[cell]]
name = "dccsense"
schematic = "spice/dccsense.sp"

[[bench]]
name = "tables"
command = "bash tests/cases/generate.sh"
cell = ["clkrx", "dcc", "clkbuf", "div2", "retime", "predrv", "tx_out", "tapdac", "zload", "bias", "park_inv", "sky130_fd_sc_hd__buf_2", "strongarm", "cmpmux", "sky130_fd_sc_hd__dfxtp_1", "zrep", "dccsense"]
minutes = 60

[[bench]]
name = "tables_hot"
command = "bash tests/cases/generate.sh --temp 110 tests/cases/tt_hot"
cell = ["clkrx", "dcc", "clkbuf", "div2", "retime", "predrv", "tx_out", "tapdac", "zload", "bias", "park_inv", "sky130_fd_sc_hd__buf_2", "strongarm", "cmpmux", "sky130_fd_sc_hd__dfxtp_1", "zrep", "dccsense"]
minutes = 60
