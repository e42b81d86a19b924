SHELL := /bin/bash
PYTHON := .venv/bin/python
JOBS ?= $(shell nproc)
SAMPLE_CORNER := tt_025C_1v80
SAMPLE_CELLS := sky130_fd_sc_hd__dfrtp_1
SAMPLE_LIB := ifaged_hd__$(SAMPLE_CORNER)
# the mission corner, fresh and aged by the default profile on one index per arc
MISSION_CORNER := ss_150C_1v60
AGED_CORNER := ss_150C_1v60__auto15y
MISSION_LIBS := ifaged_hd__$(MISSION_CORNER) ifaged_hd__$(AGED_CORNER)
SHIFT_CELLS := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__inv_1
DELTA_CELL := sky130_fd_sc_hd__dfrtp_1
DELTA_NETLISTS := $(foreach c,$(MISSION_CORNER) $(AGED_CORNER),build/netlists/$(c)/$(DELTA_CELL).sp)
CELL_FILES := $(wildcard cells/*.toml)
SOURCES := $(shell find ifaged -name '*.py' -o -name '*.sp' -o -name spiceinit) corners.toml

.PHONY: models test unit sample aged calibrate checks deltas-reference signoff clean constraints
STUDY_DIVISORS := 1 2 4
.SECONDARY:

models: sample aged

# each item of the test run is timed for reports/ci_time.md
define timed
	@start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status
endef

test:
	$(call timed,.venv/done)
	$(call timed,unit)
	$(call timed,sample)
	$(call timed,aged)
	$(call timed,checks)
	$(call timed,signoff)

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# the extraction and the mission netlists come first, so that no two test workers make them
# at once
unit: .venv/done $(foreach c,$(SHIFT_CELLS),build/extracted/$(c).spice) $(DELTA_NETLISTS)
	$(PYTHON) -m pytest -q -n $(JOBS)

build/extracted/%.spice: signoff/ifaged.toml
	signoff extract signoff/ifaged.toml $*

build/netlists/$(SAMPLE_CORNER)/%.sp: build/extracted/%.spice .venv/done
	$(PYTHON) -m ifaged netlists --corner $(SAMPLE_CORNER) $*

build/tables/$(SAMPLE_CORNER)/%.json: build/netlists/$(SAMPLE_CORNER)/%.sp $(CELL_FILES) $(SOURCES)
	$(PYTHON) -m ifaged characterise --corner $(SAMPLE_CORNER) --jobs $(JOBS) $*

build/netlists/$(MISSION_CORNER)/%.sp: build/extracted/%.spice .venv/done
	$(PYTHON) -m ifaged netlists --corner $(MISSION_CORNER) $*

build/tables/$(MISSION_CORNER)/%.json build/tables/$(AGED_CORNER)/%.json: \
  build/netlists/$(MISSION_CORNER)/%.sp build/netlists/$(AGED_CORNER)/%.sp $(CELL_FILES) $(SOURCES)
	$(PYTHON) -m ifaged characterise --corner $(MISSION_CORNER) --shared $(AGED_CORNER) \
	  --jobs $(JOBS) $*

# constraint tables are committed under constraints/ by `make constraints` (their refined
# bisections take core-hours) and read back here; a file built from other inputs is refused.
# the mission corners have none yet and leave their constraint arcs out (signoff/pending)
CONSTRAINT_CORNERS := $(SAMPLE_CORNER)

build/lib/ifaged_hd__$(SAMPLE_CORNER).lib: $(foreach c,$(SAMPLE_CELLS),build/tables/$(SAMPLE_CORNER)/$(c).json constraints/$(SAMPLE_CORNER)/$(c).json)
	$(PYTHON) -m ifaged write --corner $(SAMPLE_CORNER) --out $@ \
	  --constraints constraints/$(SAMPLE_CORNER) \
	  --command "make build/lib/ifaged_hd__$(SAMPLE_CORNER).lib" $(SAMPLE_CELLS)

build/lib/ifaged_hd__%.lib: $(foreach c,$(SAMPLE_CELLS),build/tables/%/$(c).json)
	$(PYTHON) -m ifaged write --corner $* --out $@ --without-constraints \
	  --command "make build/lib/ifaged_hd__$*.lib" $(SAMPLE_CELLS)

SAMPLE_FILES := $(foreach c,$(SAMPLE_CELLS),build/netlists/$(SAMPLE_CORNER)/$(c).sp) \
  $(foreach l,$(SAMPLE_LIB) $(MISSION_LIBS),build/lib/$(l).lib)

# the tt job runs beside the fresh and aged pair of the mission corner
sample:
	$(MAKE) --no-print-directory -j 2 $(SAMPLE_FILES)

lib/%.lib: build/lib/%.lib
	cp $< $@

# setup, hold, recovery, removal and pulse widths of the sample cells at the three corners,
# the mission pair on one index per arc with the aged searches seeded by the fresh ones
constraints: $(foreach c,$(SAMPLE_CELLS),build/netlists/$(SAMPLE_CORNER)/$(c).sp) $(DELTA_NETLISTS)
	$(PYTHON) -m ifaged characterise --constraints --corner $(SAMPLE_CORNER) --jobs $(JOBS) \
	  $(SAMPLE_CELLS)
	$(PYTHON) -m ifaged characterise --constraints --corner $(MISSION_CORNER) \
	  --shared $(AGED_CORNER) --jobs $(JOBS) $(SAMPLE_CELLS)
	for corner in $(SAMPLE_CORNER) $(MISSION_CORNER) $(AGED_CORNER); do \
	  mkdir -p constraints/$$corner && \
	  for cell in $(SAMPLE_CELLS); do cp build/constraints/$$corner/$$cell.json constraints/$$corner/; done; \
	done

# convergence study of the transient step rule on the sample cell
reports/step_study.md: $(foreach c,$(SAMPLE_CELLS),build/netlists/$(SAMPLE_CORNER)/$(c).sp) \
  $(DELTA_NETLISTS) $(SOURCES) .venv/done
	$(PYTHON) -m ifaged.char.study --corner $(SAMPLE_CORNER) --jobs $(JOBS) \
	  --divisors $(STUDY_DIVISORS) --delta $(MISSION_CORNER) $(AGED_CORNER) \
	  --out $@ $(SAMPLE_CELLS)

# stress, threshold shift and aged netlists of the default profile
PROFILE := profiles/automotive_15y.toml
PROFILE_NAME := $(basename $(notdir $(PROFILE)))
SHIFT_TABLES := $(foreach c,$(SHIFT_CELLS),build/shift/$(PROFILE_NAME)/$(c).csv)
AGED_NETLISTS := $(foreach c,$(SHIFT_CELLS),build/netlists/$(AGED_CORNER)/$(c).sp)
CLASSES := tests/cases/classes/dfrtp_1_default.toml

$(SHIFT_TABLES) &: $(foreach c,$(SHIFT_CELLS),build/extracted/$(c).spice) $(PROFILE) \
  coefficients/nbti.toml $(CELL_FILES) $(SOURCES) .venv/done
	$(PYTHON) -m ifaged shift --profile $(PROFILE) --jobs $(JOBS) $(SHIFT_CELLS)

build/netlists/$(AGED_CORNER)/%.sp: build/extracted/%.spice build/shift/$(PROFILE_NAME)/%.csv
	$(PYTHON) -m ifaged netlists --corner $(AGED_CORNER) $*

# calibration chain: inv_1 with its input held low and held high
CHAIN_TABLES := $(foreach p,low high,build/shift/chain_input_$(p)/sky130_fd_sc_hd__inv_1.csv)

build/shift/chain_input_%/sky130_fd_sc_hd__inv_1.csv: profiles/chain_input_%.toml \
  build/extracted/sky130_fd_sc_hd__inv_1.spice coefficients/nbti.toml $(CELL_FILES) $(SOURCES) .venv/done
	$(PYTHON) -m ifaged shift --profile $< sky130_fd_sc_hd__inv_1

aged: $(AGED_NETLISTS) $(CHAIN_TABLES)

# bisects the chain's shift and writes the prefactor A into coefficients/nbti.toml
calibrate: build/extracted/sky130_fd_sc_hd__inv_1.spice .venv/done
	$(PYTHON) -m ifaged calibrate --write

reports/stress.md: $(SHIFT_TABLES) $(SOURCES) .venv/done
	$(PYTHON) -m ifaged.stress.report --profile $(PROFILE) --out $@ $(SHIFT_CELLS)

reports/solver.md: $(PROFILE) $(CLASSES) coefficients/nbti.toml $(SOURCES) .venv/done
	$(PYTHON) -m ifaged.nbti.report --profile $(PROFILE) --classes $(CLASSES) --out $@

# the efficacy paper's averaging, activity, power-gating and Table I figures on sky130
reports/paper.md: build/extracted/sky130_fd_sc_hd__inv_1.spice coefficients/nbti.toml $(SOURCES) .venv/done
	$(PYTHON) -m ifaged.nbti.paper --out $@

# aged-minus-fresh delay of the mission libraries against direct runs between the grid, and
# the direct deltas written as the reference that the planted faults must break

reports/aged_deltas.csv: $(foreach l,$(MISSION_LIBS),build/lib/$(l).lib) $(DELTA_NETLISTS)
	$(PYTHON) -m ifaged.verify.deltas --libs build/lib --write $@ --jobs $(JOBS) $(DELTA_CELL)

# every check point with its direct and library deltas, and the cost of the jobs behind them
reports/aged_deltas.md: $(foreach l,$(MISSION_LIBS),build/lib/$(l).lib) $(DELTA_NETLISTS) \
  reports/aged_deltas.csv
	$(PYTHON) -m ifaged.verify.deltas --libs build/lib --against reports/aged_deltas.csv \
	  --report $@ --jobs $(JOBS) $(DELTA_CELL)

# each planted fault of signoff/ifaged.toml built in a copy, and its move on the named arc
reports/faults.md: $(SHIFT_TABLES) $(DELTA_NETLISTS) tests/faults/*.patch
	$(PYTHON) -m ifaged.verify.faults --jobs $(JOBS) --out $@

# the fresh half of the mission pair runs on the aged netlist with its gate offsets at zero:
# every plan at the slowest kit point of each delay arc against the fresh netlist, within 0.1 ps
reports/zero_offset.md: $(DELTA_NETLISTS) $(CELL_FILES) $(SOURCES)
	$(PYTHON) -m ifaged.verify.zero_offset --corner $(MISSION_CORNER) --aged $(AGED_CORNER) \
	  --out $@ --jobs $(JOBS) $(DELTA_CELL)

deltas-reference: $(DELTA_NETLISTS)
	$(PYTHON) -m ifaged.verify.deltas --against reports/aged_deltas.csv --jobs $(JOBS) $(DELTA_CELL)

# cost, kit comparison and check points of the committed constraint tables, and the sweep of
# one bisected setup; the check rows come from the last make checks. BEFORE names a folder of
# tables of an earlier build (BEFORE_RUN the run that made them) to compare the cost and the
# kit grid entries with
reports/constraints.md: $(wildcard constraints/*/*.json) build/reports/constraint_check.csv \
  $(foreach c,$(SAMPLE_CELLS),build/netlists/$(SAMPLE_CORNER)/$(c).sp)
	$(PYTHON) -m ifaged.verify.constraint_report --constraints constraints \
	  --check build/reports/constraint_check.csv \
	  --netlist build/netlists/$(SAMPLE_CORNER)/$(DELTA_CELL).sp \
	  $(foreach c,$(CONSTRAINT_CORNERS),--corner $(c)) \
	  $(if $(BEFORE),--before $(BEFORE) --before-run "$(BEFORE_RUN)") --out $@ $(DELTA_CELL)

reports/corners.md: corners.toml .venv/done
	$(PYTHON) -m ifaged.corners $@

checks: sample aged
	$(PYTHON) -m ifaged.verify.pending signoff/pending
	$(PYTHON) -m ifaged.verify.idvg --corner $(AGED_CORNER) --jobs $(JOBS) $(SHIFT_CELLS)
	$(PYTHON) -m ifaged.verify.chain
	$(PYTHON) -m ifaged.verify.deltas --libs build/lib --against reports/aged_deltas.csv \
	  --jobs $(JOBS) $(DELTA_CELL)
	$(PYTHON) -m ifaged.verify.constraints --tables constraints --jobs $(JOBS) \
	  $(foreach c,$(CONSTRAINT_CORNERS),--corner $(c)) \
	  --csv build/reports/constraint_check.csv $(SAMPLE_CELLS)
	for corner in $(CONSTRAINT_CORNERS); do \
	  $(PYTHON) -m ifaged.verify.tables --corner $$corner constraints/$$corner || exit 1; \
	done
	for corner in $(SAMPLE_CORNER) $(MISSION_CORNER) $(AGED_CORNER); do \
	  $(PYTHON) -m ifaged.verify.tables --corner $$corner build/tables/$$corner && \
	  $(PYTHON) -m ifaged.verify.summary build/tables/$$corner \
	    build/reports/characterisation.$$corner.md || exit 1; \
	done

signoff: sample
	signoff run signoff/ifaged.toml

clean:
	rm -rf build
