CELLS := th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1 th33_1 th22_2 th24_1
TARGET := hd272
# the template of the source emission, which the invariant tests compare
# with the target
SOURCE := relaxed333
CORNERS := tt ss
# corners of make corners, which CI does not run
FURTHER := ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RETARGETER := otkeep/common.tcl otkeep/fold.tcl otkeep/tracks.tcl otkeep/frame.tcl otkeep/columns.tcl \
  otkeep/groups.tcl otkeep/pads.tcl otkeep/plan.tcl otkeep/draw.tcl otkeep/emit.tcl
CHARACTERISER := char/char.tcl char/corners.tcl char/arcs.tcl char/plan.tcl char/deck.tcl \
  char/results.tcl char/liberty.tcl otkeep/common.tcl otkeep/logic.tcl
MERGER := char/merge.tcl otkeep/common.tcl
# characterisation sessions run side by side, one per core (one where the
# count can't be read, since make -j with no count sets no bound)
JOBS := $(or $(shell nproc 2>/dev/null),1)

GDS := $(CELLS:%=build/gds/%.gds)
SOURCE_GDS := $(CELLS:%=build/$(SOURCE)/gds/%.gds)
SOURCE_DRC := $(CELLS:%=build/$(SOURCE)/drc/%.txt)
INVARIANT_NETLISTS := $(CELLS:%=build/invariants/$(TARGET)/%.spice) $(CELLS:%=build/invariants/$(SOURCE)/%.spice)
LEF := $(CELLS:%=build/lef/%.lef)
CDL := $(CELLS:%=build/cdl/%.cdl)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/otkeep_%.lib)
MARGINS := $(addprefix build/benches/,hysteresis.sp hold.sp glitch.sp)
FURTHER_LIBS := $(FURTHER:%=build/corners/otkeep_%.lib)

# the routed block: OpenROAD-flow-scripts in build/block/flow, then the
# timing session and the testbench on its SDF
FLOW_DIR := build/block/flow
ROUTED := $(FLOW_DIR)/results/sky130hd/ncl_pipe/base
FLOW := $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
  WORK_HOME=$(CURDIR)/$(FLOW_DIR) OTKEEP_CELLS="$(CELLS)"
TIMING := build/block/timing/timing.txt
TESTBENCH := build/block/testbench/testbench.txt

.PHONY: all cells lib block picture views compare access source-drc corners datasheets test unit signoff clean
.DELETE_ON_ERROR:

all: cells lib block signoff

cells: $(GDS) $(SOURCE_GDS) $(CDL) $(VERILOG) $(MARGINS) $(INVARIANT_NETLISTS)

# one Magic session per cell writes its .mag, GDS and LEF together
build/gds/%.gds: cells/%.tcl templates/$(TARGET).tcl $(RETARGETER)
	OTKEEP_CELL=$< OTKEEP_TEMPLATE=templates/$(TARGET).tcl OTKEEP_OUT=build \
	  $(MAGIC) otkeep/emit.tcl > build/emit_$*.log 2>&1 || { cat build/emit_$*.log; exit 1; }

# the same cell from the same code into the source template
build/$(SOURCE)/gds/%.gds: cells/%.tcl templates/$(SOURCE).tcl $(RETARGETER) | build
	OTKEEP_CELL=$< OTKEEP_TEMPLATE=templates/$(SOURCE).tcl OTKEEP_OUT=build/$(SOURCE) \
	  $(MAGIC) otkeep/emit.tcl > build/emit_$(SOURCE)_$*.log 2>&1 || { cat build/emit_$(SOURCE)_$*.log; exit 1; }

# both emissions extracted by Magic, devices only, for the invariant tests
$(CELLS:%=build/invariants/$(TARGET)/%.spice): build/invariants/$(TARGET)/%.spice: build/gds/%.gds checks/extract.tcl checks/gds_cell.tcl
	OTKEEP_GDS=$< OTKEEP_OUT=$@ $(MAGIC) checks/extract.tcl > build/extract_$(TARGET)_$*.log 2>&1 \
	  || { cat build/extract_$(TARGET)_$*.log; exit 1; }
$(CELLS:%=build/invariants/$(SOURCE)/%.spice): build/invariants/$(SOURCE)/%.spice: build/$(SOURCE)/gds/%.gds checks/extract.tcl checks/gds_cell.tcl
	OTKEEP_GDS=$< OTKEEP_OUT=$@ $(MAGIC) checks/extract.tcl > build/extract_$(SOURCE)_$*.log 2>&1 \
	  || { cat build/extract_$(SOURCE)_$*.log; exit 1; }

# Magic's full rules on the source cells, which signoff does not judge; each
# report is kept, and a cell with any error fails
source-drc: $(SOURCE_DRC)
$(SOURCE_DRC): build/$(SOURCE)/drc/%.txt: build/$(SOURCE)/gds/%.gds checks/drc.tcl checks/gds_cell.tcl
	OTKEEP_GDS=$< OTKEEP_OUT=$@ $(MAGIC) checks/drc.tcl > build/drc_$(SOURCE)_$*.log 2>&1 \
	  || { tail -3 build/drc_$(SOURCE)_$*.log; cat $@ 2>/dev/null; exit 1; }

build/cdl/%.cdl: cells/%.tcl templates/$(TARGET).tcl otkeep/cdl.tcl otkeep/common.tcl otkeep/fold.tcl
	@mkdir -p build/cdl
	tclsh otkeep/cdl.tcl $< templates/$(TARGET).tcl $@

# the model takes its delays from the committed tt Liberty, so that a rebuilt
# Liberty that moves within the sign-off's 1 % leaves it unchanged
build/verilog/%.v: cells/%.tcl lib/otkeep_tt.lib otkeep/verilog.tcl otkeep/liberty.tcl otkeep/logic.tcl otkeep/common.tcl
	@mkdir -p build/verilog
	tclsh otkeep/verilog.tcl $< lib/otkeep_tt.lib $@

# the hysteresis, hold and glitch decks, from the function and state
# entries of every cell
$(MARGINS) &: $(CELLS:%=cells/%.tcl) benches/margins.tcl otkeep/common.tcl otkeep/logic.tcl char/arcs.tcl
	tclsh benches/margins.tcl build/benches $(CELLS:%=cells/%.tcl)

$(GDS): | build
build:
	mkdir -p build

# Extraction and characterisation: two ngspice sessions per cell and corner
# (states, then tables), in build/char/CORNER/CELL/, write a library of that
# cell alone, and the corner's Liberty joins them in the order of CELLS,
# whatever order the sessions end in.
lib:
	$(MAKE) -j$(JOBS) $(LIBS)

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract signoff/otkeep.toml $*

# a kit cell that a datasheet sets beside one of the library, extracted from
# the kit's GDS as the library's cells are from theirs
build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/otkeep.toml sky130_fd_sc_hd__$*

# kept after the run, for the sign-off and make compare
.SECONDARY: $(EXTRACTED)

# the rules of one corner (1) of the limits file (3) whose Liberty goes to
# folder (2): build/lib for the corners that CI signs off; further corners
# take another folder, so that the rebuilt check of lib/ pairs the committed
# files with theirs
define corner_rules
build/char/$(1)/%.lib: build/extracted/%.spice build/gds/%.gds cells/%.tcl $$(CHARACTERISER) $(3)
	tclsh char/char.tcl $(1) $$* $$@ $(3)

build/char/$(1)/sky130_fd_sc_hd__%.lib: build/extracted/sky130_fd_sc_hd__%.spice char/kit/sky130_fd_sc_hd__%.tcl $$(CHARACTERISER) $(3)
	tclsh char/char.tcl $(1) sky130_fd_sc_hd__$$* $$@ $(3)

$(2)/otkeep_$(1).lib: $(CELLS:%=build/char/$(1)/%.lib) $$(MERGER)
	@mkdir -p $(2)
	tclsh char/merge.tcl $$@ $(CELLS:%=build/char/$(1)/%.lib)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner),build/lib,signoff/otkeep.limits.toml)))
$(foreach corner,$(FURTHER),$(eval $(call corner_rules,$(corner),build/corners,signoff/otkeep_corners.limits.toml)))

# The flow reads the committed tt Liberty, as any design that uses the
# library would, and the LEF and GDS just built. It starts afresh each time,
# because its own make rules do not see a changed cell, and runs with -j1,
# because its rules stop with "No rule to make target" under make -j.
block: $(TIMING) $(TESTBENCH)

$(ROUTED)/6_final.odb: block/ncl_pipe.v block/ncl_pipe.sdc block/config.mk lib/otkeep_tt.lib $(GDS)
	rm -rf $(FLOW_DIR)
	mkdir -p $(FLOW_DIR)
	$(FLOW) > build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }

$(TIMING): $(ROUTED)/6_final.odb block/timing.tcl block/timing_openroad.tcl otkeep/common.tcl
	tclsh block/timing.tcl build/block/timing $(ROUTED) block/ncl_pipe.sdc block/ncl_pipe.v lib/otkeep_tt.lib

$(TESTBENCH): $(TIMING) tests/cases/block/ncl_pipe_tb.v block/testbench.tcl $(CELLS:%=verilog/%.v)
	tclsh block/testbench.tcl build/block/testbench block/ncl_pipe.v build/block/timing/ncl_pipe.sdf

# picture of the routed block for the library manual; not part of CI
picture: $(ROUTED)/6_final.odb block/picture.py
	klayout -zz -r block/picture.py -rd gds=$(ROUTED)/6_final.gds -rd png=doc/figures/ncl_pipe.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# copy rebuilt views over the committed ones; the models are remade from
# the Liberty just copied, so a new cell needs no model before its first
views: $(GDS) $(CDL) $(MARGINS) lib
	mkdir -p cdl lef lib verilog
	cp $(CDL) cdl/
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBS) lib/
	$(MAKE) $(VERILOG)
	cp $(VERILOG) verilog/
	cp $(MARGINS) benches/

# Datasheets: each cell beside its kit pair of char/pairs.tcl, at the
# corners of CI, from the committed Liberty, the kit cell characterised
# here, one cycle of both cells in ngspice, and the report.json of the last
# signoff run, which must be of the views in the tree; not part of CI.
# The kit cells are read from the pairs only when the datasheets are made.
KITS = $(shell tclsh char/datasheet.tcl kits $(CELLS))
KIT_LIBS = $(foreach corner,$(CORNERS),$(KITS:%=build/char/$(corner)/%.lib))
CYCLES := $(foreach corner,$(CORNERS),$(CELLS:%=build/datasheets/%_$(corner).txt))
PICTURES := $(CELLS:%=doc/datasheets/%.png)
CYCLE := benches/cycle.tcl char/pairs.tcl otkeep/common.tcl otkeep/logic.tcl char/corners.tcl char/arcs.tcl \
  char/plan.tcl char/deck.tcl

# each cycle runs its cell beside the netlist of its kit cell, which the
# kit's characterisation extracts first
datasheets: $(GDS)
	$(MAKE) -j$(JOBS) $(KITS:%=build/extracted/%.spice) $(KIT_LIBS)
	$(MAKE) -j$(JOBS) $(CYCLES) $(PICTURES)
	for cell in $(CELLS); do tclsh char/datasheet.tcl $$cell doc/datasheets/$$cell.rst || exit 1; done

$(foreach corner,$(CORNERS),$(eval build/datasheets/%_$(corner).txt: build/extracted/%.spice $$(CYCLE) ; \
  tclsh benches/cycle.tcl $$* $(corner) build/datasheets))

doc/datasheets/%.png: build/gds/%.gds block/picture.py
	@mkdir -p doc/datasheets
	klayout -zz -r block/picture.py -rd gds=$< -rd png=$@ -rd top=$* -rd scale=120 \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# th23_1 beside the kit's maj3_1 at ss, and drlatr_1 beside dlrtp_1 at ss
# and tt, each pair extracted the same way
compare: build/extracted/th23_1.spice build/extracted/drlatr_1.spice
	signoff extract signoff/otkeep.toml sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dlrtp_1
	tclsh benches/compare.tcl benches/maj3_1.sp ss build/compare
	tclsh benches/compare.tcl benches/dlrtp_1.sp ss build/compare
	tclsh benches/compare.tcl benches/dlrtp_1.sp tt build/compare

# pin access of each cell between kit cells in an N and an FS row, with
# OpenROAD; the LEFs are written with the GDS
access: $(GDS)
	tclsh checks/access.tcl build/access $(LEF)

# The benches and the Liberty at all eight corners of the corners limits,
# the six that CI leaves out characterised into build/corners; not part of
# CI, and a release needs it to pass.
corners: cells
	$(MAKE) -j$(JOBS) $(LIBS) $(FURTHER_LIBS) block
	signoff run signoff/otkeep_corners.toml

unit:
	tclsh tests/run.tcl

signoff: cells lib block
	signoff run signoff/otkeep.toml

# the characterisation sessions and the flow share the cores
test: cells
	$(MAKE) -j$(JOBS) $(LIBS) block; build=$$?; \
	  tclsh tests/run.tcl; unit=$$?; tclsh checks/access.tcl build/access $(LEF); access=$$?; \
	  $(MAKE) -k source-drc; drc=$$?; \
	  signoff run signoff/otkeep.toml; sign=$$?; \
	  echo "build exit $$build, unit and invariant tests exit $$unit, access check exit $$access, source DRC exit $$drc, signoff exit $$sign"; \
	  test $$build -eq 0 -a $$unit -eq 0 -a $$access -eq 0 -a $$drc -eq 0 -a $$sign -eq 0

clean:
	rm -rf build
