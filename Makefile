# husk-drift job control

SPEC  ?= ci-stress
KITS  ?= sky130hd sky130hdll
CELLS ?= inv_1 nand2_1 o21ai_2
JOBS  ?= $(shell nproc)
B     := build/$(SPEC)
HUSK  := build/cmake/husk
CORNER := tt_025C_1v80
HELDOUT := tests/cases/heldout.toml

LIBS  := $(foreach k,$(KITS),$(B)/lib/$(k)/$(CORNER).lib)

# Stop at once on a stress spec that does not exist, for every goal that reads one
SPEC_FREE_GOALS := build clean fir run unit test check-vcd-alpha check-nbti-shift check-switch stress-report print-fir-lib build/fir/% build/cells/%
ifneq ($(filter-out $(SPEC_FREE_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifeq ($(wildcard config/$(SPEC).toml),)
    $(error SPEC=$(SPEC) names no stress spec: config/$(SPEC).toml is missing (the specs are $(basename $(notdir $(wildcard config/*.toml)))))
  endif
endif

# Show the spec given, or both specs when SPEC is left to its default
STATUS_SPECS := $(if $(filter file,$(origin SPEC)),default ci-stress,$(SPEC))

# Checks of a kit, shared by the library rule and CI
invariants = $(HUSK) invariants --kit $(1) --spec config/$(SPEC).toml --runs $(B)/runs/$(1) \
  --listed $(B)/reports/$(1)-nmos-falls.md --group-listed $(B)/reports/$(1)-group-falls.md --cells-only $(CELLS)
alpha_zero = $(HUSK) alpha-zero-check --kit $(1) --spec config/$(SPEC).toml --runs $(B)/runs/$(1) \
  --lib $(B)/lib/$(1)/$(CORNER).lib --work $(B)/checks/alpha-zero-$(1) --cells-only $(CELLS)

.PHONY: all build run lib netlists test unit status clean check-nbti-shift check-vcd-alpha check-switch stress-report fir print-fir-lib model-form group-grid transition-values FORCE
.SECONDARY:
.DELETE_ON_ERROR:

all: lib

# Build husk
build: $(HUSK)

# CMake holds absolute paths, so a build folder copied with the project (signoff's fault copies)
# is configured afresh rather than building the original's sources. ccache hashes paths relative
# to the project and keeps its cache in build/, unless CCACHE_DIR is set already: CI sets it, so
# that signoff's fault copies, which hold no build/, share CI's cache and recompile only what
# differs. The locale is left out of the hash because Python (signoff) sets LC_CTYPE for its
# children, which otherwise missed the cache on every file.
CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_DIR
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_SLOPPINESS := locale
LAUNCHER := $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)

# CMake's own make is given an empty MAKEFLAGS, so it keeps its -j rather than warning about the
# jobserver of a make -j above it.
COMPILE := MAKEFLAGS= cmake --build build/cmake -j$(JOBS)

$(HUSK): FORCE
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" build/cmake/CMakeCache.txt; then rm -rf build/cmake; fi
	@cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release $(LAUNCHER) > /dev/null
	@$(COMPILE) --target husk

# Characterise at the default spec, map, simulate and read the FIR, and list what was written
run:
	$(MAKE) -j$(JOBS) lib fir SPEC=default
	@tools/build-outputs.py list --spec default --kits "$(KITS)" --cells "$(CELLS)" --fir build/fir

lib: $(LIBS)

# Extract the netlists once, before two specs run side by side
netlists: $(foreach k,$(KITS),$(foreach c,$(CELLS),build/cells/$(k)/$(c).stressed.spice))

test:
	tests/ci.sh

unit: $(HUSK)
	$(COMPILE) --target husk_tests
	cd build/cmake && ctest --output-on-failure

# Extract a kit cell with Magic
build/cells/%.magic.spice: tcl/extract.tcl cells/cells.toml | $(HUSK)
	$(HUSK) extract --kit $(*D) --cell $(*F) --tcl tcl/extract.tcl --out build/cells/$(*D)

# Write the plain and the stressed netlist
build/cells/%.stressed.spice: build/cells/%.magic.spice FORCE | $(HUSK)
	$(HUSK) netlist --kit $(*D) --cell $(*F) --magic $< --out-dir build/cells/$(*D)

# Write the session deck. It is rewritten only when its text changes, so a relink alone re-runs
# no session.
$(B)/runs/%/session.sp: build/cells/%.stressed.spice config/$(SPEC).toml FORCE | $(HUSK)
	$(HUSK) deck --kit $(*D) --cell $(*F) --spec config/$(SPEC).toml --netlist $< --out $@

# Run one ngspice session per kit and cell
$(B)/runs/%/points.csv: $(B)/runs/%/session.sp
	$(HUSK) session --kit $(patsubst %/,%,$(dir $*)) --cell $(notdir $*) --deck $< --spec config/$(SPEC).toml \
	  --netlist build/cells/$*.stressed.spice

# Check the sessions, write the libraries of a kit (fresh, aged and held out), then check them at
# alpha 0
.SECONDEXPANSION:
$(B)/lib/%/$(CORNER).lib: $$(foreach c,$$(CELLS),$(B)/runs/$$*/$$c/points.csv) FORCE | $(HUSK)
	$(call invariants,$*)
	$(HUSK) library --kit $* --spec config/$(SPEC).toml --runs $(B)/runs/$* --netlists build/cells/$* --out $(B) --heldout $(HELDOUT) --cells-only $(CELLS)
	$(call alpha_zero,$*)

# Run one check of a kit alone
invariants-%: FORCE | $(HUSK)
	$(call invariants,$*)

alpha-zero-%: FORCE | $(HUSK)
	$(call alpha_zero,$*)

# Check the NBTI shift of inv_1 in seconds. Both checks run and either fails the target, because
# signoff's fault nmos_shift runs this in a patched copy and must see the failure.
check-nbti-shift: build/cells/sky130hd/inv_1.stressed.spice | $(HUSK)
	@ok=0; \
	$(HUSK) vth-check --kit sky130hd --cell inv_1 --spec config/ci-stress.toml --netlist build/cells/sky130hd/inv_1.extracted.spice \
	  --template decks/pmos_vth.sp --work build/checks/nbti-shift/vth || ok=1; \
	$(HUSK) stress-sample --kit sky130hd --cell inv_1 --spec config/ci-stress.toml --netlist build/cells/sky130hd/inv_1.extracted.spice \
	  --work build/checks/nbti-shift/sample --related A --edge rise --slew-index 3 --load-index 2 || ok=1; \
	exit $$ok

# Check the VCD reader's alpha on its hand-written case in seconds. signoff's fault
# one_probability runs this in a patched copy and must see the failure.
check-vcd-alpha: $(HUSK)
	@$(COMPILE) --target husk_tests > /dev/null
	build/cmake/husk_tests --gtest_brief=1 --gtest_filter='HandVcd.*'

# Name the FIR's cells, the kit models and Liberty of each kit, and the bench's length
FIR_CELLS := inv_1 nand2_1 o21ai_2 mux2i_1 xnor2_1 nor4_1 clkbuf_8 dfrtp_1
FIR_MODELS_sky130hd := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
FIR_MODELS_sky130hdll := $(PDK_ROOT)/sky130_fd_sc_hdll/verilog/primitives.v \
  $(PDK_ROOT)/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v
FIR_LIB_sky130hd := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
FIR_LIB_sky130hdll := $(PDK_ROOT)/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__$(CORNER).lib.gz
FIR_CYCLES ?= 20000
# The bench releases reset at 20 ns and ends 3 ns after the last of its CYCLES falling edges,
# which start at 40 ns and are 10 ns apart
FIR_WINDOW = 20ns $(shell echo $$((10 * $(FIR_CYCLES) + 43)))ns

# Map, simulate and read the FIR on every kit, and say which kits were already up to date
FIR_START := $(shell date +%s.%N)
fir: $(foreach k,$(KITS),build/fir/$(k)/fir.saif build/fir/$(k)/pmos-alpha.csv)
	@for kit in $(KITS); do \
	  made=$$(stat -c %.9Y build/fir/$$kit/fir.saif build/fir/$$kit/pmos-alpha.csv | sort -g | tail -n 1); \
	  if awk -v made="$$made" -v start=$(FIR_START) 'BEGIN { exit !(made < start) }'; then \
	    echo "$$kit: the FIR is up to date in build/fir/$$kit"; \
	  else \
	    echo "$$kit: the FIR was built in build/fir/$$kit"; \
	  fi; \
	done

# Map the FIR onto the kit's eight cells and check the netlist and its clock buffer
build/fir/%/fir_t_csa.v: rtl/fir_t_csa.v yosys/map.ys yosys/map.py cells/cells.toml | $(HUSK)
	@echo "$*: mapping the FIR"
	@yosys/map.py --kit $* --out build/fir/$*
	$(HUSK) mapped-check --netlist $@ --lib $(FIR_LIB_$*) --prefix $(subst sky130,sky130_fd_sc_,$*)__ \
	  --allowed "$(FIR_CELLS)" --report build/fir/$*/cells.md

# Run the bench on the mapped netlist with the kit models. The VCD is kept only when the bench
# printed its PASS line with every cycle compared, because vvp exits 0 when it is killed.
build/fir/%/fir.vcd: build/fir/%/fir_t_csa.v tb/fir_tb.v tools/fir-simulate.sh
	@echo "$*: simulating $(FIR_CYCLES) cycles"
	@rm -f build/fir/$*/fir.saif build/fir/$*/pins.csv build/fir/$*/pmos-alpha.csv build/fir/$*/pmos-alpha.json
	@test -n "$(FIR_MODELS_$*)" || { echo "$*: no kit models for Icarus"; exit 1; }
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s fir_tb -Pfir_tb.CYCLES=$(FIR_CYCLES) \
	  -o build/fir/$*/fir_tb.vvp tb/fir_tb.v $< $(FIR_MODELS_$*)
	@tools/fir-simulate.sh build/fir/$*/fir_tb.vvp $@ $(FIR_CYCLES) build/fir/$*/sim.log

# Read the VCD into SAIF and each pin's alpha, then have OpenSTA read the SAIF back
build/fir/%/fir.saif: build/fir/%/fir.vcd | $(HUSK)
	@echo "$*: reading the VCD"
	$(HUSK) activity --vcd $< --scope fir_tb.dut --reset rst_n --window $(FIR_WINDOW) --netlist build/fir/$*/fir_t_csa.v \
	  --lib $(FIR_LIB_$*) --saif $@ --pins build/fir/$*/pins.csv
	$(HUSK) saif-check --netlist build/fir/$*/fir_t_csa.v --lib $(FIR_LIB_$*) --saif $@ --scope fir_tb.dut \
	  --pins build/fir/$*/pins.csv --work build/fir/$*/readback

# Drive each instance's own transistors, as switches, with its pins from the VCD, and take every
# pMOS gate net's alpha. Registers change Q one unit delay after the clock in the kit models.
FIR_UNIT_DELAY := 1ns
build/fir/%/pmos-alpha.csv: build/fir/%/fir.vcd $(foreach c,$(FIR_CELLS),build/cells/%/$(c).stressed.spice) | $(HUSK)
	@echo "$*: switch-level alpha of every pMOS gate net"
	$(HUSK) pmos-alpha --kit $* --netlist build/fir/$*/fir_t_csa.v --lib $(FIR_LIB_$*) --netlists build/cells/$* \
	  --vcd $< --scope fir_tb.dut --reset rst_n --window $(FIR_WINDOW) --unit-delay $(FIR_UNIT_DELAY) \
	  --alpha $@ --summary build/fir/$*/pmos-alpha.json

# Write reports/stress.md from both kits' switch-level runs
stress-report: build/fir/sky130hd/pmos-alpha.csv build/fir/sky130hdll/pmos-alpha.csv | $(HUSK)
	$(HUSK) stress-report --in build/fir/sky130hd --in build/fir/sky130hdll --out reports/stress.md \
	  --run "make stress-report at commit $$(git rev-parse --short HEAD), $(FIR_CYCLES) FIR cycles, on $$(nproc) cores of this machine"

# Compare the aged model's two forms with direct ngspice runs at the stress vectors of the case
# file, one session per kit and cell, and write reports/model-form.md
FORM_CASES := tests/cases/model-form.toml
FORM_CELLS := nand2_1 o21ai_2 nor4_1
FORM_RUNS := $(foreach k,$(KITS),$(foreach c,$(FORM_CELLS),$(B)/model-form/$(k)/$(c)/form.csv))

model-form: $(HUSK)
	$(MAKE) -j$(JOBS) $(FORM_RUNS)
	$(HUSK) model-form-report --cases $(FORM_CASES) --spec config/$(SPEC).toml $(addprefix --in ,$(FORM_RUNS)) \
	  --out reports/model-form.md --run "make model-form at commit $$(git rev-parse --short HEAD), one ngspice session per kit and cell, at most $(JOBS) at a time"

$(B)/model-form/%/form.csv: build/cells/%.stressed.spice $(FORM_CASES) tests/cases/heldout.toml config/$(SPEC).toml FORCE | $(HUSK)
	$(HUSK) model-form --kit $(*D) --cell $(*F) --cases $(FORM_CASES) --held-out tests/cases/heldout.toml \
	  --spec config/$(SPEC).toml --netlist $< --out $(@D)

# Check o21ai_2 B1->Y rise_transition of the default spec's held-out corner h3 against hand-deck runs
# of every side state, per kit. The runs must agree with their committed record, which
# transition-values writes afresh. CI builds the default spec's o21ai_2 sample first.
transition = $(HUSK) transition-check --deck tests/cases/transition/$(1)_o21ai_2_B1_h3.sp \
  --values tests/cases/transition/$(1)_o21ai_2_B1_h3.toml \
  --lib build/default/lib/$(1)/$(CORNER)_h3.lib --netlist build/cells/$(1)/o21ai_2.stressed.spice \
  --work build/default/checks/transition-$(1)

transition-check-%: FORCE | $(HUSK)
	$(call transition,$*)

transition-values: FORCE | $(HUSK)
	@ok=0; \
	for kit in $(KITS); do \
	  $(call transition,$${kit}) --write-values "make transition-values at commit $$(git rev-parse --short HEAD)" || ok=1; \
	done; \
	exit $$ok

# Run sky130hd o21ai_2 with its single-group and ray lines on the coarser group grid (every base
# slew by four loads) beside the default session, whose lines run on the whole base grid, and write
# reports/group-grid.md
GROUP_SLEWS := build/group-slews/runs

$(GROUP_SLEWS)/%/session.sp: build/cells/%.stressed.spice config/$(SPEC).toml FORCE | $(HUSK)
	$(HUSK) deck --kit $(*D) --cell $(*F) --spec config/$(SPEC).toml --netlist $< --out $@ --group-grid slews

$(GROUP_SLEWS)/%/points.csv: $(GROUP_SLEWS)/%/session.sp
	$(HUSK) session --kit $(patsubst %/,%,$(dir $*)) --cell $(notdir $*) --deck $< --spec config/$(SPEC).toml \
	  --netlist build/cells/$*.stressed.spice --group-grid slews

group-grid: $(B)/runs/sky130hd/o21ai_2/points.csv $(GROUP_SLEWS)/sky130hd/o21ai_2/points.csv | $(HUSK)
	$(HUSK) group-grid-compare --kit sky130hd --cell o21ai_2 --spec config/$(SPEC).toml \
	  --netlist build/cells/sky130hd/o21ai_2.stressed.spice --held-out tests/cases/heldout.toml \
	  --sub $(GROUP_SLEWS)/sky130hd/o21ai_2 --whole $(B)/runs/sky130hd/o21ai_2 --out reports/group-grid.md \
	  --run "make group-grid at commit $$(git rev-parse --short HEAD): husk session of sky130hd o21ai_2 with --group-grid slews in $(GROUP_SLEWS) and with --group-grid whole (the default) in $(B)/runs"

# Check the switch-level model on its hand-written cases of both kits in seconds. signoff's fault
# inner_node runs this in a patched copy and must see the failure.
SWITCH_CASES := clkbuf_8 xnor2_1 mux2i_1 dfrtp_1
check-switch: $(foreach k,sky130hd sky130hdll,$(foreach c,$(SWITCH_CASES),build/cells/$(k)/$(c).stressed.spice)) | $(HUSK)
	@ok=0; \
	for kit in sky130hd sky130hdll; do \
	  $(HUSK) switch-case --kit $$kit --netlists build/cells/$$kit --lib $$($(MAKE) -s print-fir-lib KIT=$$kit) \
	    $(foreach c,$(SWITCH_CASES),--case tests/cases/switch/$(c).toml) || ok=1; \
	done; \
	exit $$ok

# Print a kit's Liberty for the FIR, for tools that read it
print-fir-lib:
	@echo $(FIR_LIB_$(KIT))

status:
	@tools/build-outputs.py status $(addprefix --spec ,$(STATUS_SPECS)) --kits "$(KITS)" --cells "$(CELLS)"

clean:
	rm -rf build

FORCE:
