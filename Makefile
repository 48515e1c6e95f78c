# husk-drift: thin job control. Each stage is a husk subcommand that reads files and writes
# files; make -j runs one ngspice session per (kit, cell) in parallel, each in its own run folder,
# writing its own CSV, so an interrupted make resumes cell by cell.

SPEC  ?= ci-stress
KITS  ?= sky130hd sky130hdll
CELLS ?= inv_1 nand2_1 o21ai_2
B     := build/$(SPEC)
HUSK  := build/cmake/husk
CORNER := tt_025C_1v80

RUNS  := $(foreach k,$(KITS),$(foreach c,$(CELLS),$(B)/runs/$(k)/$(c)/points.csv))
LIBS  := $(foreach k,$(KITS),$(B)/lib/$(k)/$(CORNER).lib)

.PHONY: all build run lib netlists test unit status clean check-nbti-shift FORCE
.SECONDARY:
.DELETE_ON_ERROR:

all: lib

# Two commands set up a fresh machine: tools/install-deps.sh (apt), then make build.
build: $(HUSK)

# CMake holds absolute paths: a build folder copied with the project (signoff's fault copies)
# is configured afresh rather than building the original's sources. ccache, with its cache in
# build/ and paths taken relative to the project, lets such a copy recompile only what differs.
# Locale out of the hash: Python (signoff) sets LC_CTYPE for its children, which missed every file.
export CCACHE_DIR := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_SLOPPINESS := locale
LAUNCHER := $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
$(HUSK): FORCE
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" build/cmake/CMakeCache.txt; then rm -rf build/cmake; fi
	@cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release $(LAUNCHER) > /dev/null
	@cmake --build build/cmake -j$(or $(JOBS),2) --target husk

# The main job: the default stress spec (dVth_H = 50 mV, four ages).
run:
	$(MAKE) lib SPEC=default

lib: $(LIBS)

# The netlists of CELLS on KITS, extracted once, before sessions of two specs run side by side.
netlists: $(foreach k,$(KITS),$(foreach c,$(CELLS),build/cells/$(k)/$(c).stressed.spice))

test:
	tests/ci.sh

unit: $(HUSK)
	cmake --build build/cmake -j$(or $(JOBS),2) --target husk_tests
	cd build/cmake && ctest --output-on-failure

# Magic extraction of a kit cell, C-only parasitics (tcl/extract.tcl).
build/cells/%.magic.spice: tcl/extract.tcl cells/cells.toml | $(HUSK)
	$(HUSK) extract --kit $(*D) --cell $(*F) --tcl tcl/extract.tcl --out build/cells/$(*D)

# The project's netlist (kit port order) and the same with every pMOS gate behind V<dev>_nbti.
build/cells/%.stressed.spice: build/cells/%.magic.spice FORCE | $(HUSK)
	$(HUSK) netlist --kit $(*D) --cell $(*F) --magic $< --out-dir build/cells/$(*D)

# The session deck: rewritten only when its text changes, so a relink alone re-runs nothing.
$(B)/runs/%/session.sp: build/cells/%.stressed.spice config/$(SPEC).toml FORCE | $(HUSK)
	$(HUSK) deck --kit $(*D) --cell $(*F) --spec config/$(SPEC).toml --netlist $< --out $@

# One ngspice session per (kit, cell), one thread each.
$(B)/runs/%/points.csv: $(B)/runs/%/session.sp
	$(HUSK) session --kit $(patsubst %/,%,$(dir $*)) --cell $(notdir $*) --deck $< --spec config/$(SPEC).toml \
	  --netlist build/cells/$*.stressed.spice

# Fresh and aged Liberty of CELLS, aged netlists, the model store and the ageing report of a kit.
.SECONDEXPANSION:
$(B)/lib/%/$(CORNER).lib: $$(foreach c,$$(CELLS),$(B)/runs/$$*/$$c/points.csv) FORCE | $(HUSK)
	$(HUSK) library --kit $* --spec config/$(SPEC).toml --runs $(B)/runs/$* --netlists build/cells/$* --out $(B) --cells-only $(CELLS)

# The NBTI shift's narrow checks, seconds each: the second simulation of one aged pMOS's threshold
# (constant current) against K alpha t^(1/4), and the ageing of inv_1 A->Y rise at x = 1 at one
# slew and load. signoff's fault nmos_shift runs this in a patched copy; both run, either fails it.
check-nbti-shift: build/cells/sky130hd/inv_1.stressed.spice | $(HUSK)
	@ok=0; \
	$(HUSK) vth-check --kit sky130hd --cell inv_1 --spec config/ci-stress.toml --netlist build/cells/sky130hd/inv_1.extracted.spice \
	  --template decks/pmos_vth.sp --work build/checks/nbti-shift/vth || ok=1; \
	$(HUSK) stress-sample --kit sky130hd --cell inv_1 --spec config/ci-stress.toml --netlist build/cells/sky130hd/inv_1.extracted.spice \
	  --work build/checks/nbti-shift/sample --related A --edge rise --slew-index 3 --load-index 2 || ok=1; \
	exit $$ok

status:
	@for f in $(RUNS); do if [ -f $$f ]; then echo "done    $$f"; else echo "pending $$f"; fi; done

clean:
	rm -rf build

FORCE:
