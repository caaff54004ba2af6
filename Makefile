# dufel-servo: benches, production trim and the sign-off run
PYTHON ?= python3
CORNER ?= tt
SEED ?= 1
TEMP ?=
VDD ?=

.PHONY: test unit signoff bench trim clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# prints the open list first, since the run's verdict is its last line
signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run signoff/channel.toml

bench:
	$(PYTHON) scripts/bench.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

trim:
	$(PYTHON) scripts/trim.py --corner $(CORNER) --seed $(SEED)

clean:
	rm -rf build spec
