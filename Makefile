PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow slow_cold fast fast_hot

.PHONY: all tables size test sim headroom signoff ci pending clean

all: size

tables: build/tables/acm.json

build/tables/acm.json: sizing/tables.py sizing/devices.py sizing/spice.py signoff/corners.limits.toml
	$(PYTHON) -m sizing.tables --out build/tables

size: tables
	$(PYTHON) -m sizing.size --tables build/tables

test: tables
	$(PYTHON) -m pytest tests -q

sim:
	@mkdir -p build
	@signoff sim signoff/nonquil.toml function --corner tt --samples 0 > build/sim.log; \
		status=$$?; head -n 1 build/sim.log; exit $$status

# printing only, no row judges it
headroom:
	@mkdir -p build/headroom
	@for corner in $(CORNERS); do \
		signoff sim signoff/nonquil.toml headroom --corner $$corner --out build/headroom/$$corner \
			> build/headroom/$$corner.log || { cat build/headroom/$$corner.log; exit 1; }; \
		head -n 1 build/headroom/$$corner.log; \
	done

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

ci: size test sim headroom signoff pending

clean:
	rm -rf build
