CELLS := th22_1
TARGET := hd272

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RETARGETER := otkeep/common.tcl otkeep/fold.tcl otkeep/tracks.tcl otkeep/plan.tcl otkeep/draw.tcl otkeep/emit.tcl

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)

.PHONY: all cells views test unit signoff clean
.DELETE_ON_ERROR:

all: cells signoff

cells: $(GDS) $(CDL)

# one Magic session per cell writes its .mag, GDS and LEF together
build/gds/%.gds: cells/%.tcl templates/$(TARGET).tcl $(RETARGETER)
	OTKEEP_CELL=$< OTKEEP_TEMPLATE=templates/$(TARGET).tcl OTKEEP_OUT=build \
	  $(MAGIC) otkeep/emit.tcl > build/emit_$*.log 2>&1 || { cat build/emit_$*.log; exit 1; }

build/cdl/%.cdl: cells/%.tcl templates/$(TARGET).tcl otkeep/cdl.tcl otkeep/common.tcl otkeep/fold.tcl
	@mkdir -p build/cdl
	tclsh otkeep/cdl.tcl $< templates/$(TARGET).tcl $@

$(GDS): | build
build:
	mkdir -p build

# copy rebuilt views over the committed ones
views: cells
	mkdir -p cdl lef
	cp $(CDL) cdl/
	cp $(CELLS:%=build/lef/%.lef) lef/

unit:
	tclsh tests/run.tcl

signoff: cells
	signoff run signoff/otkeep.toml

test: cells
	tclsh tests/run.tcl; unit=$$?; signoff run signoff/otkeep.toml; sign=$$?; \
	  echo "unit tests exit $$unit, signoff exit $$sign"; test $$unit -eq 0 -a $$sign -eq 0

clean:
	rm -rf build
