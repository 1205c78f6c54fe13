# tonal-bricks. Targets (design review R2, one meaning each):
#   build   every layout and netlist, nothing else: one Magic process a cell, in build/CELL/
#   all     deps, build, `signoff run` of every configuration (the default)
#   check   deps, build, ringcheck, test, `signoff run` of every configuration, then
#           signoff/pending (CI)
#   ringcheck  the guard-ring check (checks/ringcheck.tcl) on every cell that draws a ring
#   test    the tcltest suite (tests/all.tcl)
#   views   the committed views written again into build/views/ (the reference's xschem symbol),
#           for signoff's rebuilt check to compare
#   analysis   the hand analysis of the reference (analysis/bmr.tcl): prints its tables and
#              writes them into docs/analysis.md
#   kit_params the kit's figures that it reads (analysis/kit_params.tcl: 15 ngspice runs)
#   render  a picture of one cell, CELL=NAME [WIDTH=pixels], in build/render/ (docs/prims.md)
#   deps    installs with apt-get only what is missing
#   clean   removes build/ and spec/

SHELL     := /bin/bash
MAKEFLAGS += --no-print-directory
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
SWEEP     := design/prims/sweep.tcl
LIB       := $(wildcard lib/*.tcl)
CONFIGS   := signoff/prims.toml signoff/bmr.toml
# The cell list needs tclsh; without it only `deps` (which installs it) and `clean` can run.
ifneq ($(shell command -v tclsh),)
CELLS     := $(shell tclsh design/prims/names.tcl $(SWEEP))
ifeq ($(strip $(CELLS)),)
$(error the sweep $(SWEEP) lists no cells or cannot be read)
endif
GUARDED   := $(shell tclsh design/prims/names.tcl -guarded $(SWEEP))
UNGUARDED := $(shell tclsh design/prims/names.tcl -unguarded $(SWEEP))
endif
MAGS      := $(foreach c,$(CELLS),build/$(c)/$(c).mag)

# Commands that the project runs, and the Debian package that gives each.
APT_TOOLS := tclsh:tcl8.6 rsync:rsync patch:patch

.PHONY: all build views check ringcheck test deps signoff pending clean analysis kit_params render
all: deps
	$(MAKE) build
	$(MAKE) views
	$(MAKE) signoff

check: deps
	$(MAKE) build
	$(MAKE) views
	$(MAKE) ringcheck
	$(MAKE) test
	$(MAKE) signoff
	$(MAKE) pending

build: $(MAGS)
	@[ -n "$(CELLS)" ] || { echo "make build: tclsh is missing; run make deps" >&2; exit 1; }

define CELL_RULE
build/$(1)/$(1).mag: $(LIB) $(SWEEP) design/prims/build.tcl
	@rm -rf build/$(1) && mkdir -p build/$(1)
	@CELL=$(1) OUT=build/$(1) $(MAGIC) design/prims/build.tcl > build/$(1)/build.log 2>&1 \
	  || { cat build/$(1)/build.log; rm -f build/$(1)/$(1).mag; exit 1; }
	@grep '^built ' build/$(1)/build.log
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULE,$(c))))

# Every guarded cell of the sweep (the tile and the reference join it when they exist); a cell
# that draws no guard ring is named, not judged. Any fault, or no line from the check, fails.
ringcheck: build
	@echo "ringcheck: not judged, as they draw no guard ring (MiM arrays, resistor arrays without -ring 1): $(UNGUARDED)"
	@set -o pipefail; RINGCHECK_CELLS="$(foreach c,$(GUARDED),build/$(c)/$(c).mag)" \
	  $(MAGIC) checks/ringcheck.tcl 2>&1 | grep '^ringcheck'

test:
	@mkdir -p build
	$(MAGIC) tests/all.tcl 2>&1 | tee build/test.log | grep -v RLIMIT | sed -n '/^==== /p;/passed, .* failed/p'
	@tail -n 5 build/test.log | grep -q '^[0-9]* passed, 0 failed$$'

# The reference's xschem symbol, from the ports of its schematic (tools/write_symbol.tcl);
# views/bmr.sym is the committed copy.
views: build/views/bmr.sym
build/views/bmr.sym: tools/write_symbol.tcl design/bmr/bmr.spice
	@mkdir -p build/views
	tclsh tools/write_symbol.tcl design/bmr/bmr.spice bmr $@

# Every configuration, whole; SIGNOFF FAIL or ERROR (exit 1 or 2) fails the target.
signoff: build views
	@for c in $(CONFIGS); do \
	  echo "signoff run $$c"; \
	  signoff run $$c | tee build/$$(basename $$c .toml).signoff.txt | tail -n 40; \
	  rc=$${PIPESTATUS[0]}; [ $$rc -eq 0 ] || { echo "signoff run $$c: exit $$rc"; exit 1; }; \
	done

analysis:
	tclsh analysis/bmr.tcl

kit_params:
	tclsh analysis/kit_params.tcl

# Magic writes the GDS as signoff judges it, from build/CELL/CELL.mag; KLayout draws it.
PYTHON_EXE ?= python3
WIDTH      ?= 1200
render:
	@[ -n "$(CELL)" ] || { echo "make render: name the cell, CELL=NAME" >&2; exit 1; }
	@$(MAKE) build/$(CELL)/$(CELL).mag
	@mkdir -p build/render && rm -f build/render/$(CELL).gds
	@printf 'load %s\ngds write %s\nquit -noprompt\n' $(CELL) $(abspath build/render/$(CELL).gds) \
	  | (cd build/$(CELL) && $(MAGIC)) > build/render/$(CELL).log 2>&1 \
	  && [ -s build/render/$(CELL).gds ] \
	  || { echo "make render: Magic wrote no GDS of $(CELL) (build/render/$(CELL).log)" >&2; exit 1; }
	@$(PYTHON_EXE) tools/render_layout.py build/render/$(CELL).gds build/render/$(CELL).png --width $(WIDTH)

pending:
	@echo "==== signoff/pending (figures and parts not met yet)"
	@cat signoff/pending

deps:
	@missing=""; for tp in $(APT_TOOLS); do \
	  command -v $${tp%%:*} >/dev/null 2>&1 || missing="$$missing $${tp##*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  SUDO=$$( [ $$(id -u) -eq 0 ] || echo sudo ); \
	  $$SUDO apt-get update -q && $$SUDO apt-get install -y -q $$missing; \
	fi

clean:
	rm -rf build spec
