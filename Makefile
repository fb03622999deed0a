# Mebus: characterise the bus drivers, merge the corner libraries, and run what CI runs.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
# nproc would follow OMP_NUM_THREADS, which is 1 here
ifndef JOBS
JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
endif
# Each char or check call gets its share of the cores among the kit-corners that make runs at
# once: make's -j, at most every kit-corner. Make's flags are read when the recipe runs,
# because a plain make runs one corner after another and should give it every core.
jobs_flag = $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
kit_corners = $(words $(foreach kit,$(KITS),$(CORNERS)))
at_once = $(if $(jobs_flag),$(shell echo $$(( $(jobs_flag) < $(kit_corners) ? $(jobs_flag) : $(kit_corners) ))),\
	$(if $(filter -j,$(MAKEFLAGS)),$(kit_corners),1))
CHAR_JOBS = $(shell echo $$(( ($(JOBS) + $(at_once) - 1) / $(at_once) )))
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export OMP_NUM_THREADS ?= 1

KITS := sky130A ihp-sg13g2
CORNERS := tt sleep sense
CELLS_sky130A := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_2
CELLS_ihp-sg13g2 := sg13g2_ebufn_2 sg13g2_einvn_2
# CI characterises only these, from an empty cache
SAMPLE_sky130A := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_2
SAMPLE_ihp-sg13g2 := sg13g2_ebufn_2
CONFIG_sky130A := signoff/sky130a
CONFIG_ihp-sg13g2 := signoff/ihp_sg13g2

# Cell sets
# SET=full builds CELLS_KIT and SET=sample builds SAMPLE_KIT. Each set has its own
# merged libraries, check results, logs and signoff configurations, so the two builds
# can stand side by side. Only the per-cell files in build/lib are shared.
SET := full
ifeq ($(SET),full)
set_cells = $(CELLS_$(1))
OUT := build
config = $(CONFIG_$(1)).toml
else ifeq ($(SET),sample)
set_cells = $(SAMPLE_$(1))
OUT := build/sample
config = $(CONFIG_$(1))_sample.toml
else
$(error SET is full or sample, not '$(SET)')
endif
CONFIGS := $(foreach kit,$(KITS),$(call config,$(kit)))

CHECKS := $(OUT)/check
TIMES := build/times.txt
MEBUS := $(PYTHON) -m mebus.cli
# Simulation sources decide whether a corner is characterised again; the Liberty
# writer only rewrites the files from the cells' JSON.
LIBERTY_SOURCES := mebus/liberty/writer.py mebus/liberty/header.py mebus/model.py
CHAR_SOURCES := $(shell find mebus decks -type f -not -path '*/__pycache__/*' -not -path 'mebus/check/*' -not -path 'mebus/wire/*' -not -path 'decks/wire_*' -not -path 'mebus/liberty/writer.py' -not -path 'mebus/liberty/merge.py' 2>/dev/null)

comma := ,
space := $(subst ,, )
cell_list = $(subst $(space),$(comma),$(strip $(call set_cells,$(1))))

# $(1) kit, $(2) corner
cell_dir = build/lib/$(1)/$(2)
library = $(OUT)/lib/$(1)/$(2)/mebus_$(1)_$(2).lib
external = $(OUT)/lib/$(1)/$(2)/mebus_$(1)_$(2).external.lib
early = $(OUT)/lib/$(1)/$(2)/mebus_$(1)_$(2).early.lib
cell_jsons = $(foreach cell,$(call set_cells,$(1)),$(call cell_dir,$(1),$(2))/$(cell).json)
cell_libs = $(foreach cell,$(call set_cells,$(1)),$(call cell_dir,$(1),$(2))/$(cell).lib)
cell_externals = $(foreach cell,$(call set_cells,$(1)),$(call cell_dir,$(1),$(2))/$(cell).external.lib)
cell_earlies = $(foreach cell,$(call set_cells,$(1)),$(call cell_dir,$(1),$(2))/$(cell).early.lib)
LIBRARIES := $(foreach kit,$(KITS),$(foreach corner,$(CORNERS),\
	$(call library,$(kit),$(corner)) $(call external,$(kit),$(corner)) $(call early,$(kit),$(corner))))
CELL_FILES := $(strip $(foreach kit,$(KITS),$(foreach corner,$(CORNERS),\
	$(call cell_jsons,$(kit),$(corner)) $(call cell_libs,$(kit),$(corner)) $(call cell_externals,$(kit),$(corner)) \
	$(call cell_earlies,$(kit),$(corner)))))
CHECK_TARGETS := $(foreach kit,$(KITS),$(foreach corner,$(CORNERS),check-$(kit)-$(corner)))

.PHONY: all install lib check check-nets test pytest fresh-lib signoff signoff-external signoff-early pending lock clean \
	$(addprefix check-,$(CORNERS)) $(CHECK_TARGETS)

all: install
	@$(MAKE) --no-print-directory lib

install:
	bash tools/install.sh

lib: $(LIBRARIES)

# One char call per kit and corner writes every cell of the set, so corners run in
# parallel under make -j. A cell's files do not depend on the set that asked for them.
define corner_rules
$(call cell_jsons,$(1),$(2)) &: $(CHAR_SOURCES)
	$(MEBUS) char --kit $(1) --corner $(2) --cells $(call cell_list,$(1)) --jobs $(CHAR_JOBS)

# Rows mebus:omitted:... of signoff/pending name arcs the files leave out.
$(call cell_libs,$(1),$(2)) $(call cell_externals,$(1),$(2)) $(call cell_earlies,$(1),$(2)) &: \
		$(call cell_jsons,$(1),$(2)) $(LIBERTY_SOURCES) signoff/pending
	$(MEBUS) liberty --kit $(1) --corner $(2) --cells $(call cell_list,$(1))

$(call library,$(1),$(2)): $(call cell_libs,$(1),$(2))
	$(PYTHON) -m mebus.liberty.merge $$@ $$^

$(call external,$(1),$(2)): $(call cell_externals,$(1),$(2))
	$(PYTHON) -m mebus.liberty.merge $$@ $$^

$(call early,$(1),$(2)): $(call cell_earlies,$(1),$(2))
	$(PYTHON) -m mebus.liberty.merge $$@ $$^

check-$(1)-$(2): $(call library,$(1),$(2)) $(call external,$(1),$(2)) $(call early,$(1),$(2))
	$(MEBUS) check --kit $(1) --corner $(2) --library $(call library,$(1),$(2)) --results $(CHECKS) --jobs $(CHAR_JOBS)
endef
$(foreach kit,$(KITS),$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(kit),$(corner)))))

# check-tt and the like run every kit at that corner
$(foreach corner,$(CORNERS),$(eval check-$(corner): $(foreach kit,$(KITS),check-$(kit)-$(corner))))

# The case nets of tests/cases need no library: moments against ngspice AC,
# capacitance and Elmore delays against OpenSTA.
check-nets:
	$(MEBUS) check --nets --results $(CHECKS) --jobs $(CHAR_JOBS)

# Every kit and corner is checked even after one fails, so one log shows them all.
check:
	@$(MAKE) --no-print-directory --keep-going -j3 $(CHECK_TARGETS) check-nets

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
	@$(call timed,signoff-early)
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

# Each kit's configuration of the set, whole. Only a last line of SIGNOFF PASS is
# signed off. SIGNOFF OPEN is accepted here because everything that failed then
# stands on signoff/pending.
signoff:
	@mkdir -p $(OUT)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); log=$(OUT)/signoff.$$name.log; \
		echo "== signoff run $$config"; \
		signoff run $$config 2>&1 | tee $$log || { echo "signoff run $$config exited non-zero"; exit 1; }; \
		verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1 || true); \
		case "$$verdict" in \
			"SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
			*) echo "signoff run $$config ended with '$$verdict'"; exit 1 ;; \
		esac; \
	done

# The same tables indexed by external load, for signoff's arcs bench, which applies
# the index as the external capacitor. Only the arcs check is asked for here. The
# kit comparison and the rest belong to the shipped rendering above.
signoff-external:
	@mkdir -p $(OUT)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); log=$(OUT)/signoff.$$name.external.log; \
		echo "== signoff run $$config, external rendering, arcs"; \
		signoff run $$config -D rendering=external -D suffix=.external --only arcs 2>&1 | tee $$log \
			|| { echo "signoff arcs on the external rendering of $$config exited non-zero"; exit 1; }; \
		grep -qE '^(PASS|OPEN) +arcs' $$log || { echo "signoff arcs on the external rendering of $$config failed"; exit 1; }; \
	done

# The early rendering differs from the main one in its enable tables only. Signoff's arcs bench
# times one history, the driven one, so only its reading and structure checks are asked for.
signoff-early:
	@mkdir -p $(OUT)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); log=$(OUT)/signoff.$$name.early.log; \
		echo "== signoff run $$config, early rendering, liberty"; \
		signoff run $$config -D rendering=early -D suffix=.early --only liberty 2>&1 | tee $$log \
			|| { echo "signoff liberty on the early rendering of $$config exited non-zero"; exit 1; }; \
		grep -qE '^(PASS|OPEN) +liberty' $$log || { echo "signoff liberty on the early rendering of $$config failed"; exit 1; }; \
	done

# Rows of each kit's configuration of the set and our own, judged on the set's check results
pending:
	@mkdir -p $(OUT)
	@: > $(OUT)/pending.log
	@for config in $(CONFIGS); do \
		echo "== pending gate, $$config" | tee -a $(OUT)/pending.log; \
		$(PYTHON) -m mebus.check.pending signoff/pending --config $$config --results $(CHECKS) 2>&1 | tee -a $(OUT)/pending.log; \
	done

# Developers only: CI never reads ../shared.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
