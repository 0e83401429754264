PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables size test sim signoff ci pending clean

all: size

tables: build/tables/acm.json

build/tables/acm.json: sizing/tables.py sizing/devices.py signoff/corners.limits.toml
	$(PYTHON) -m sizing.tables --out build/tables

size: tables
	$(PYTHON) -m sizing.size --tables build/tables

test: tables
	$(PYTHON) -m pytest tests -q

sim:
	signoff sim signoff/nonquil.toml function --corner tt --samples 0 | grep -E 'out_v|function'

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

ci: size test sim signoff pending

clean:
	rm -rf build
