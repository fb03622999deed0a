# Mebus: characterise the bus drivers, merge the corner libraries, and run what CI runs.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
# nproc would follow OMP_NUM_THREADS, which is 1 here
ifndef JOBS
JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
endif
# Corners run side by side, so each char call gets its share of the cores.
CHAR_JOBS := $(shell echo $$(( ($(JOBS) + 2) / 3 )))
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export OMP_NUM_THREADS ?= 1

KIT := sky130A
CORNERS := tt sleep sense
CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_2
# CI characterises only these, from an empty cache
SAMPLE := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_2

# Cell sets
# SET=full builds CELLS and SET=sample builds SAMPLE. Each set has its own merged
# libraries, check results, logs and signoff configuration, so the two builds can
# stand side by side. Only the per-cell files in build/lib are shared.
SET := full
ifeq ($(SET),full)
SET_CELLS := $(CELLS)
OUT := build
CONFIG := signoff/sky130a.toml
else ifeq ($(SET),sample)
SET_CELLS := $(SAMPLE)
OUT := build/sample
CONFIG := signoff/sky130a_sample.toml
else
$(error SET is full or sample, not '$(SET)')
endif
CONFIG_NAME := $(basename $(notdir $(CONFIG)))

LIB := build/lib/$(KIT)
MERGED := $(OUT)/lib/$(KIT)
CHECKS := $(OUT)/check
TIMES := build/times.txt
MEBUS := $(PYTHON) -m mebus.cli
# Simulation sources decide whether a corner is characterised again; the Liberty
# writer only rewrites the files from the cells' JSON.
LIBERTY_SOURCES := mebus/liberty/writer.py mebus/liberty/header.py mebus/model.py
CHAR_SOURCES := $(shell find mebus decks -type f -not -path '*/__pycache__/*' -not -path 'mebus/check/*' -not -path 'mebus/wire/*' -not -path 'decks/wire_*' -not -path 'mebus/liberty/writer.py' -not -path 'mebus/liberty/merge.py' 2>/dev/null)

comma := ,
space := $(subst ,, )
CELL_LIST := $(subst $(space),$(comma),$(strip $(SET_CELLS)))

library = $(MERGED)/$(1)/mebus_$(KIT)_$(1).lib
external = $(MERGED)/$(1)/mebus_$(KIT)_$(1).external.lib
LIBRARIES := $(foreach corner,$(CORNERS),$(call library,$(corner)) $(call external,$(corner)))
CELL_FILES := $(strip $(foreach corner,$(CORNERS),$(foreach cell,$(SET_CELLS),\
	$(LIB)/$(corner)/$(cell).json $(LIB)/$(corner)/$(cell).lib $(LIB)/$(corner)/$(cell).external.lib)))

.PHONY: all install lib check check-nets test pytest fresh-lib signoff signoff-external pending lock clean \
	$(addprefix check-,$(CORNERS))

all: install
	@$(MAKE) --no-print-directory lib

install:
	bash tools/install.sh

lib: $(LIBRARIES)

# One char call per corner writes every cell of the set, so corners run in parallel
# under make -j. A cell's files do not depend on the set that asked for them.
define corner_rules
$(foreach cell,$(SET_CELLS),$(LIB)/$(1)/$(cell).json) &: $(CHAR_SOURCES)
	$(MEBUS) char --kit $(KIT) --corner $(1) --cells $(CELL_LIST) --jobs $(CHAR_JOBS)

# Rows mebus:omitted:... of signoff/pending name arcs the files leave out.
$(foreach cell,$(SET_CELLS),$(LIB)/$(1)/$(cell).lib $(LIB)/$(1)/$(cell).external.lib) &: \
		$(foreach cell,$(SET_CELLS),$(LIB)/$(1)/$(cell).json) $(LIBERTY_SOURCES) signoff/pending
	$(MEBUS) liberty --kit $(KIT) --corner $(1) --cells $(CELL_LIST)

$(call library,$(1)): $(foreach cell,$(SET_CELLS),$(LIB)/$(1)/$(cell).lib)
	$(PYTHON) -m mebus.liberty.merge $$@ $$^

$(call external,$(1)): $(foreach cell,$(SET_CELLS),$(LIB)/$(1)/$(cell).external.lib)
	$(PYTHON) -m mebus.liberty.merge $$@ $$^

check-$(1): $(call library,$(1)) $(call external,$(1))
	$(MEBUS) check --kit $(KIT) --corner $(1) --library $(call library,$(1)) --results $(CHECKS) --jobs $(CHAR_JOBS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# The case nets of tests/cases need no library: moments against ngspice AC,
# capacitance and Elmore delays against OpenSTA.
check-nets:
	$(MEBUS) check --nets --results $(CHECKS) --jobs $(CHAR_JOBS)

# Every corner is checked even after one fails, so one log shows them all.
check:
	@$(MAKE) --no-print-directory --keep-going -j3 $(addprefix check-,$(CORNERS)) check-nets

# CI steps
# make test runs every step on the sample. Each step is timed into build/times.txt,
# and a failed step still gets its line before make stops.
timed = start=$$(date +%s.%N); status=0; $(MAKE) --no-print-directory $(1) SET=sample || status=$$?; \
	awk -v step=$(1) -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "%s %.1f\n", step, end - start }' >> $(TIMES); \
	exit $$status

test:
	@mkdir -p build && : > $(TIMES)
	@$(call timed,install)
	@$(call timed,pytest)
	@$(call timed,fresh-lib)
	@$(call timed,check)
	@$(call timed,signoff)
	@$(call timed,signoff-external)
	@$(call timed,pending)
	@echo "== signoff/pending"
	@cat signoff/pending
	@echo "== $(TIMES) (s)"
	@cat $(TIMES)

pytest:
	$(PYTHON) -m pytest -q tests

# Old results must not reach the pending gate, so the set's checks go with the cache.
# The other set's merged libraries and results stay.
fresh-lib:
	rm -rf build/cache build/runs build/netlists $(CHECKS)
	rm -f $(CELL_FILES) $(LIBRARIES)
	@$(MAKE) --no-print-directory -j3 lib

# The set's configuration, whole. Only a last line of SIGNOFF PASS is signed off.
# SIGNOFF OPEN is accepted here because everything that failed then stands on
# signoff/pending.
signoff:
	@mkdir -p $(OUT)
	@log=$(OUT)/signoff.$(CONFIG_NAME).log; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG) 2>&1 | tee $$log || { echo "signoff run $(CONFIG) exited non-zero"; exit 1; }; \
	verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1 || true); \
	case "$$verdict" in \
		"SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
		*) echo "signoff run $(CONFIG) ended with '$$verdict'"; exit 1 ;; \
	esac

# The same tables indexed by external load, for signoff's arcs bench, which applies
# the index as the external capacitor. Only the arcs check is asked for here. The
# kit comparison and the rest belong to the shipped rendering above.
signoff-external:
	@mkdir -p $(OUT)
	@log=$(OUT)/signoff.$(CONFIG_NAME).external.log; \
	signoff run $(CONFIG) -D rendering=external -D suffix=.external --only arcs 2>&1 | tee $$log \
		|| { echo "signoff arcs on the external rendering exited non-zero"; exit 1; }; \
	grep -qE '^(PASS|OPEN) +arcs' $$log || { echo "signoff arcs on the external rendering failed"; exit 1; }

# Rows of the set's configuration and our own, judged on the set's check results
pending:
	@mkdir -p $(OUT)
	$(PYTHON) -m mebus.check.pending signoff/pending --config $(CONFIG) --results $(CHECKS) 2>&1 | tee $(OUT)/pending.log

# Developers only: CI never reads ../shared.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
