ROOT := $(abspath ..)
BUILD := $(ROOT)/build/rtl
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_MODEL := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
KIT_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=\#0

RTL := atrem_logic.sv atrem_seq.sv atrem_regs.sv atrem_cal.sv atrem_track.sv atrem_step.sv atrem_prbs.sv atrem_gearbox.sv

.PHONY: all lint synth reset smoke smoke-verilator clean

all: lint synth reset smoke

# the kit's functional model supplies the clock gate
lint:
	verilator --lint-only -Wall --timescale 1ns/1ps $(KIT_DEFINES) --top-module atrem_logic \
	  $(RTL) $(addprefix -v ,$(KIT_MODEL))

# generic cells with the kit's clock gate as a blackbox, then the same design mapped to the kit
synth:
	@mkdir -p $(BUILD)
	yosys -l $(BUILD)/synth.log -p "read_liberty -lib $(KIT_LIBERTY); read_slang $(RTL); \
	  synth -top atrem_logic; tee -o $(BUILD)/generic.txt stat; \
	  dfflibmap -liberty $(KIT_LIBERTY); abc -liberty $(KIT_LIBERTY) -dont_use *lpflow* -dont_use *probe*; opt_clean; \
	  tee -o $(BUILD)/mapped.txt stat -liberty $(KIT_LIBERTY); write_verilog -noattr $(BUILD)/mapped.v" > /dev/null
	@! grep -Eiq 'latch|\$$_DLATCH|\$$dlatch|\$$_SR' $(BUILD)/generic.txt $(BUILD)/mapped.txt \
	  || { echo "synth: a latch other than the clock gate"; exit 1; }
	@! grep -Eq '^(ERROR|Warning)' $(BUILD)/synth.log || { echo "synth: see $(BUILD)/synth.log"; exit 1; }
	@awk '/cells$$/ {print "generic_cells = " $$1; exit}' $(BUILD)/generic.txt
	@awk '/cells$$/ {print "kit_cells = " $$1; exit}' $(BUILD)/mapped.txt
	@awk '/Chip area/ {print "kit_area_um2 = " $$NF; exit}' $(BUILD)/mapped.txt
	python3 $(ROOT)/benches/clock_pins.py $(BUILD)/mapped.v $(KIT_LIBERTY) $(BUILD)/clock_pins.txt

reset:
	bash $(ROOT)/benches/reset_test.sh

smoke:
	@mkdir -p $(BUILD)
	printf '+timescale+1ns/1ps\n' > $(BUILD)/smoke.cmd
	iverilog -g2012 $(KIT_DEFINES) -c $(BUILD)/smoke.cmd -s smoke_tb -o $(BUILD)/smoke.vvp \
	  $(ROOT)/tests/smoke/smoke_tb.sv $(RTL) $(addprefix -l ,$(KIT_MODEL))
	vvp -n $(BUILD)/smoke.vvp > $(BUILD)/smoke.log
	@grep -E '^(MISS|smoke_)' $(BUILD)/smoke.log
	@grep -q '^smoke_fails = 0$$' $(BUILD)/smoke.log

# the same testbench under Verilator, as the model builds the logic
smoke-verilator:
	@mkdir -p $(BUILD)
	verilator --binary --timing -j 4 -Wno-fatal -Wno-lint -Wno-style --timescale 1ns/1ps $(KIT_DEFINES) \
	  --top-module smoke_tb -Mdir $(BUILD)/smoke_verilator $(ROOT)/tests/smoke/smoke_tb.sv $(RTL) \
	  $(addprefix -v ,$(KIT_MODEL)) > $(BUILD)/smoke_verilator_build.log 2>&1
	$(BUILD)/smoke_verilator/Vsmoke_tb > $(BUILD)/smoke_verilator.log
	@grep -E '^(MISS|smoke_)' $(BUILD)/smoke_verilator.log
	@grep -q '^smoke_fails = 0$$' $(BUILD)/smoke_verilator.log

clean:
	rm -rf $(BUILD) $(ROOT)/build/reset_test
