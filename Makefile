# dufel-servo: benches, production trim and the sign-off run
PYTHON ?= python3
CORNER ?= tt
SEED ?= 1
TEMP ?=
VDD ?=
DRAWN = offset_core gm_stage switch_quad
RUNS = core gm_stage switch_quad channel

.PHONY: test unit signoff $(RUNS:%=signoff-%) bench trim sweep layout $(DRAWN:%=layout-%) crossings gain-views mismatch model model-check datasheet clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# prints the open list first, since each run's verdict is its last line; the four runs go side
# by side, and -O prints each one's output whole when it ends
signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	$(MAKE) -j4 -O $(RUNS:%=signoff-%)

$(RUNS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

bench:
	$(PYTHON) scripts/bench.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

trim:
	$(PYTHON) scripts/trim.py --corner $(CORNER) --seed $(SEED)

# offset against every code at -40, 27 and 105 C on one part; writes doc/trim_sweep.*
sweep:
	$(PYTHON) scripts/sweep.py

# each drawn block's GDS and its picture; KLAYOUT_HOME keeps KLayout out of HOME
layout: $(DRAWN:%=layout-%)

$(DRAWN:%=layout-%): layout-%:
	mkdir -p build/klayout
	KLAYOUT_HOME=build/klayout $(or $(PYTHON_EXE),$(PYTHON)) layout/$*.py

# the gain bench with every block on its schematic and with the drawn blocks extracted; writes doc/gain_views.md
gain-views:
	$(PYTHON) scripts/gain_views.py

# every bench once at the corner crossings outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

# the loop's Verilog-A model, compiled as the model and settle benches compile it
model:
	mkdir -p build/osdi
	openvaf model/channel.va -o build/osdi/channel.osdi

# model and settle benches at tt, then the model against make sweep; writes doc/model_check.md, model_sweep.csv and model_settle.csv
model-check: model
	signoff sim signoff/channel.toml model --corner tt --out build/model-check/model
	signoff sim signoff/channel.toml settle --corner tt --out build/model-check/settle
	$(PYTHON) scripts/model_check.py

# the production trim on 100 mismatched parts at tt; writes doc/mismatch.md and .png
mismatch:
	$(PYTHON) scripts/mismatch.py

# every figure of the last sign-off run and of the records in doc/; writes doc/datasheet.md and its plots
datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build spec
