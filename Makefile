# DyCML kit build

LIBRARY := dycml_xor2_1 dycml_buf_1 clkbuf_dyc_4
CELLS := $(LIBRARY) dycml_xor2_1_array dycml_mixed_array
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/dycml.toml

# Characterised cells and their libraries
CLOCK_CELLS := clkbuf_dyc_4
LIBS := build/lib/dycml_tt_1p20V_25C.lib build/lib/dycml_ss_1p08V_125C.lib
KIT_LIBS := build/kit/kit_compare_tt.lib build/kit/kit_compare_ss.lib
CHARACTERISE := tclsh char/characterise.tcl
CHAR_SOURCES := $(wildcard char/*.tcl)

BLOCK := build/block/6_final.odb
BLOCK_CELLS := dycml_xor2_1 clkbuf_dyc_4
BLOCK_SOURCES := $(wildcard flow/*.tcl flow/*.sh flow/dycml_block/*)

.PHONY: all gds lib compare views lvs-klayout block load-window check signoff clean

all: $(foreach cell,$(CELLS),build/gds/$(cell).gds)

# Draw one cell and write its GDS and LEF
build/gds/%.gds build/lef/%.lef: cells/%/layout.tcl $(wildcard layout/*.tcl)
	@mkdir -p build/gds build/lef build/log
	@echo "make: drawing $*"
	CELL=$* $(MAGIC) layout/build.tcl > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef
	@sed -i '1i # $* abstract, written by Magic from cells/$*/layout.tcl; regenerate with make views' build/lef/$*.lef

# Extract a cell as signoff does, for the characteriser
build/extracted/%.spice: build/gds/%.gds
	signoff extract $(CONFIG) $*

build/extracted/sg13g2_buf_4.spice:
	signoff extract $(CONFIG) sg13g2_buf_4

# Characterise the clock buffers at tt and ss, one corner after the other
# Each run of the characteriser already takes every core.
lib: $(LIBS) $(foreach cell,$(CLOCK_CELLS),build/verilog/$(cell).v)

build/lib/dycml_tt_1p20V_25C.lib: $(foreach cell,$(CLOCK_CELLS),build/extracted/$(cell).spice build/lef/$(cell).lef) $(CHAR_SOURCES)
	$(CHARACTERISE) -corner tt -library dycml_tt_1p20V_25C -out $@ $(CLOCK_CELLS)

build/lib/dycml_ss_1p08V_125C.lib: $(foreach cell,$(CLOCK_CELLS),build/extracted/$(cell).spice build/lef/$(cell).lef) $(CHAR_SOURCES) | build/lib/dycml_tt_1p20V_25C.lib
	$(CHARACTERISE) -corner ss -library dycml_ss_1p08V_125C -out $@ $(CLOCK_CELLS)

# Write each clock buffer's Verilog model with delays from the tt Liberty
build/verilog/%.v: build/lib/dycml_tt_1p20V_25C.lib char/verilog.tcl
	@mkdir -p build/verilog
	tclsh char/verilog.tcl -liberty $< -cell $* -out $@

# Characterise the kit's buffer on the same grid and compare
build/kit/kit_compare_tt.lib: build/extracted/sg13g2_buf_4.spice $(CHAR_SOURCES) | build/lib/dycml_ss_1p08V_125C.lib
	$(CHARACTERISE) -corner tt -library kit_compare_tt -out $@ sg13g2_buf_4

build/kit/kit_compare_ss.lib: build/extracted/sg13g2_buf_4.spice $(CHAR_SOURCES) | build/kit/kit_compare_tt.lib
	$(CHARACTERISE) -corner ss -library kit_compare_ss -out $@ sg13g2_buf_4

compare: $(LIBS) $(KIT_LIBS)
	@mkdir -p build/doc
	tclsh char/compare.tcl -out build/doc/clkbuf_vs_kit.rst

# Refresh the committed views, which signoff compares with fresh ones
views: all lib compare
	@mkdir -p lef lib
	cp $(foreach cell,$(LIBRARY),build/lef/$(cell).lef) lef/
	cp $(LIBS) lib/
	$(foreach cell,$(CLOCK_CELLS),cp build/verilog/$(cell).v cells/$(cell)/$(cell).v;)
	cp build/doc/clkbuf_vs_kit.rst doc/

# Draw the array after its block, which its Magic session draws again
build/gds/dycml_xor2_1_array.gds: build/gds/dycml_xor2_1.gds
build/gds/dycml_mixed_array.gds: build/gds/dycml_xor2_1.gds build/gds/dycml_buf_1.gds

# Rebuild the views of one cell, as a planted fault does
gds:
	$(MAKE) -B build/gds/$(CELL).gds

# Place and route dycml_block with OpenROAD-flow-scripts under build/block
block: $(BLOCK)

$(BLOCK): $(foreach cell,$(BLOCK_CELLS),build/gds/$(cell).gds build/lef/$(cell).lef) $(LIBS) $(BLOCK_SOURCES)
	bash flow/run_block.sh

# Judge every DyCML net of the routed block against its load window
# The input loads are held to those of signoff's last run.
load-window: $(BLOCK)
	tclsh flow/load_window.tcl -verilog build/block/6_final.v -spef build/block/6_final.spef \
		-def build/block/6_final.def -pending signoff/pending -figures build/signoff/dycml/spec/values.csv

# Run the kit's KLayout LVS deck on every cell as a second LVS
lvs-klayout: all $(BLOCK)
	tclsh lvs/klayout.tcl -report lvs/report.rst $(CELLS) \
		-gds build/block/6_final.gds -cdl build/block/6_final.cdl -check routed dycml_block

check: all lib
	tclsh tests/run.tcl

signoff: all lib $(BLOCK)
	signoff run $(CONFIG)

clean:
	rm -rf build
