PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow slow_cold fast fast_hot
comma := ,
space := $(subst ,, )
CROSSING_BENCHES := function openloop loop noise settle wakeup powerdown
VALUES := build/signoff/nonquil/spec/values.csv
DATASHEET_SOURCE ?= extracted first stage
DATASHEET_RUN ?= signoff run signoff/nonquil.toml of $(shell date -r $(VALUES) +%F 2>/dev/null)

.PHONY: all tables size test layout rules picture plots records sim glitch headroom headroom_mismatch powerdown_paths crossings rc signoff times fingers diffusion ci pending characteristics clean

all: size

tables: build/tables/acm.json build/tables/stacks.json

build/tables/acm.json: sizing/tables.py sizing/devices.py sizing/spice.py signoff/corners.limits.toml
	$(PYTHON) -m sizing.tables --out build/tables

build/tables/stacks.json: sizing/stacks.py sizing/stack_sweep.py sizing/unit.py sizing/design.py sizing/devices.py sizing/spice.py signoff/corners.limits.toml
	$(PYTHON) -m sizing.stack_sweep --out build/tables

# the report sets the sizer's V_D1 beside the headroom runs'
size: tables headroom
	$(PYTHON) -m sizing.size --tables build/tables --headroom build/headroom

test: tables
	$(PYTHON) -m pytest tests -q

# the kit's PCells need the klayout module, which $(PYTHON_EXE) has
layout:
	$(PYTHON_EXE) layout/folded_cascode.py

rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/folded_cascode.gds

# doc/folded_cascode.png is generated, and committed so that the docs can show it
picture: layout
	$(PYTHON_EXE) layout/render.py build/gds/folded_cascode.gds doc/folded_cascode.png

# every run is emptied first, so that a failed one leaves no old files to draw from
plots: picture records
	@mkdir -p build/plots
	@runs=$$($(PYTHON) doc/plots.py --list) || exit 1; \
	for run in $$runs; do \
		bench=$${run%%:*}; corners=$${run#*:}; \
		rm -rf build/plots/$$bench; \
		signoff sim signoff/nonquil.toml $$bench --corner $$corners --samples 0 -j 2 --out build/plots/$$bench \
			> build/plots/$$bench.log || { cat build/plots/$$bench.log; echo "plots: signoff sim $$bench failed" >&2; exit 1; }; \
		grep "^$$bench [a-z_]*:" build/plots/$$bench.log; \
	done; \
	$(PYTHON) doc/plots.py build/plots --model build/model --out doc

# about a minute: vout at tt on the extracted first stage, its row, limit and verdict
sim: layout
	@mkdir -p build
	@echo "function testbench at tt, extracted first stage (about a minute)"
	@signoff sim signoff/nonquil.toml function --corner tt --samples 0 > build/sim.log; \
		status=$$?; head -n 1 build/sim.log; grep "^row function_tt," build/sim.log || status=1; \
		grep -q "^row function_tt, met" build/sim.log || status=1; exit $$status

# not part of CI; a 20 ns pd pulse on the settled buffer at the five corners (datasheet, Power-down)
glitch: layout
	@mkdir -p build
	@rm -rf build/glitch
	@signoff sim signoff/nonquil.toml glitch --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 5 \
		--out build/glitch > build/glitch.log || { cat build/glitch.log; exit 1; }
	@grep "^glitch " build/glitch.log

# printing only, no row judges it; its device probes need the schematic
headroom:
	@mkdir -p build/headroom
	@for corner in $(CORNERS); do \
		signoff sim signoff/nonquil.toml headroom --corner $$corner --schematic --out build/headroom/$$corner \
			> build/headroom/$$corner.log || { cat build/headroom/$$corner.log; exit 1; }; \
		head -n 1 build/headroom/$$corner.log; \
	done

# not part of CI; the model's long records at every corner, from its testbench's block runs
records: layout
	@mkdir -p build/model
	@rm -rf build/model/runs
	@signoff sim signoff/nonquil.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 3 \
		--out build/model/runs > build/model/runs.log || { cat build/model/runs.log; exit 1; }
	@$(PYTHON) -m model.records build/model/runs/spec/model build/model > build/model/records.txt; \
		status=$$?; cat build/model/records.txt; exit $$status

# not part of CI; V_D1 of both stacks over 30 mismatch samples at tt, device probes need the schematic
headroom_mismatch:
	@mkdir -p build
	@signoff sim signoff/nonquil.toml headroom --corner tt --schematic --samples 30 -j 3 --out build/headroom_mismatch \
		> build/headroom_mismatch.log || { cat build/headroom_mismatch.log; exit 1; }
	@$(PYTHON) -m sizing.spread build/headroom_mismatch > build/headroom_mismatch.txt; \
		status=$$?; cat build/headroom_mismatch.txt; exit $$status

# device probes need the schematic; the figure is missing when the named paths carry under 90 %, and
# the budget leaves the specification's 1 uA room for a first stage of twice the current
POWERDOWN_BUDGET_UA := 0.8
powerdown_paths:
	@mkdir -p build
	@signoff sim signoff/nonquil.toml powerdown_paths --corner fast --at temp=125 --schematic --out build/powerdown_paths \
		> build/powerdown_paths.log || { cat build/powerdown_paths.log; exit 1; }
	@head -n 1 build/powerdown_paths.log
	@grep -q 'named_share_pct=' build/powerdown_paths.log || { \
		echo "powerdown_paths: no named_share_pct"; cat build/powerdown_paths/spec/powerdown_paths/*/post.log; exit 1; }
	@$(PYTHON) benches/budget.py build/powerdown_paths.log ipd_ua $(POWERDOWN_BUDGET_UA)

# not part of CI
# the powerdown row keeps its own temp=125, so the cold crossings run it at 125 C too
crossings: layout
	@mkdir -p build
	@corners=$$($(PYTHON) crossings/table.py crossings/crossings.toml --names) || exit 1; \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corners --samples 0 -j 3 --out build/crossings \
			> build/crossings.log; \
		status=$$?; [ $$status -eq 0 ] || echo "crossings: signoff sim failed, see build/crossings.log" >&2; \
		$(PYTHON) crossings/table.py crossings/crossings.toml build/crossings/spec/values.csv || status=1; \
		exit $$status

# not part of CI; openloop and loop with the drawn first stage's wire resistance, beside the
# capacitance-only runs of the same corners
RC_CORNERS := tt,fast,fast_hot
rc: layout
	@rm -rf build/rc && mkdir -p build/rc
	@signoff sim layout/rc.toml openloop loop --corner $(RC_CORNERS) --samples 0 -j 2 --out build/rc/rc \
		> build/rc/rc.log || { cat build/rc/rc.log; echo "rc: signoff sim with wire resistance failed" >&2; exit 1; }
	@signoff sim signoff/nonquil.toml openloop loop --corner $(RC_CORNERS) --samples 0 -j 2 --out build/rc/c \
		> build/rc/c.log || { cat build/rc/c.log; echo "rc: signoff sim with capacitance only failed" >&2; exit 1; }
	@$(PYTHON) layout/rc.py $(RC_CORNERS) build/rc/rc/spec/values.csv build/rc/c/spec/values.csv build/rc/rc/spec/loop/tt/cells.spice

signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# each testbench's runs, their summed and longest wall time, from the last signoff run of each configuration
times:
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "testbench times of signoff run $$config"; \
		$(PYTHON) benches/times.py build/signoff/$$name/spec || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "nothing is pending"; fi

# lvs merges parallel devices within 1 %, so the fingers of every group are counted in the
# netlist that signoff extracted
fingers:
	$(PYTHON) layout/fingers.py circuits/folded_cascode.spice build/signoff/folded_cascode/netlists/folded_cascode.spice

# the kit replaces a zero as with an isolated finger's junctions and keeps a zero ad, which is
# harmless only on a dummy whose four terminals share its rail
diffusion:
	$(PYTHON) layout/diffusion.py build/signoff/folded_cascode/netlists/folded_cascode.spice

ci: test layout rules sim size powerdown_paths signoff times fingers diffusion pending

# not part of CI; name a CI run with DATASHEET_RUN="signoff run signoff/nonquil.toml, .ci/run of DATE"
characteristics:
	$(PYTHON) doc/characteristics.py $(VALUES) --source "$(DATASHEET_SOURCE)" --run "$(DATASHEET_RUN)"

clean:
	rm -rf build
