CORNER ?= tt

.PHONY: all model test channel-check lane outstage signoff dcc-sweep clean

all: model

model:
	$(MAKE) -C model

test: model
	$(MAKE) -C model test
	python3 benches/channel_check.py

channel-check:
	python3 benches/channel_check.py

lane: model
	signoff sim signoff/lane.toml lane --corner $(CORNER)

outstage: model
	signoff sim signoff/lane.toml outstage --corner $(CORNER)

signoff: model
	signoff run signoff/lane.toml

dcc-sweep:
	bash benches/dcc_sweep.sh $(CORNER)

clean:
	rm -rf build
