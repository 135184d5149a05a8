# hodo-gain

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := bias ota cmfb sampler
NETLISTS := $(CELLS:%=build/netlist/%.spice)
# Configurations; a limits file is included by one, not run alone, and the crossings run outside CI
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
GAIN ?= 8

.PHONY: all netlist logic bench loop test cells layout crossings model-check sweep-thd compare-nulling clean

all: netlist logic cells build/bench/pga_open.spice

# Leaf cells from xschem
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $<
	@test -s $@

# Gate netlist of pga_ctrl on the kit's cells
logic: build/logic/pga_ctrl.spice

build/logic/pga_ctrl.v: rtl/pga_ctrl.sv logic/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c logic/synth.tcl

build/logic/pga_ctrl.spice: build/logic/pga_ctrl.v logic/gate_netlist.tcl
	tclsh logic/gate_netlist.tcl build/logic/pga_ctrl.v $@

# PGA with its loops opened at the OTA, for the loop and noise benches
build/bench/pga_open.spice: spice/pga.spice tools/open_loop.tcl
	@mkdir -p build/bench
	tclsh tools/open_loop.tcl spice/pga.spice $@

# One bench at one corner while designing
bench: all
	signoff sim signoff/pga.toml settle --corner $(CORNER) --at gain=$(GAIN)

loop: all
	signoff sim signoff/pga.toml loop --corner $(CORNER) --at gain=$(GAIN)

# Unit tests, then every sign-off configuration whole
test: all
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Drawn cells: Magic on the kit's generators, then EXTBlock over the poly resistors; the netlists
# that the benches simulate are signoff's Magic extraction with each device's fingers merged
DRAWN := bias ota
cells: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/pex/%.spice)

# Drawn cells signed off: DRC, netgen LVS and their rows on the extracted netlists
layout: cells
	@for cell in $(DRAWN); do \
	  echo "== signoff run signoff/$$cell.toml"; \
	  signoff run signoff/$$cell.toml || exit 1; \
	done

build/gds/%_magic.gds: layout/%.tcl layout/cells.tcl build/netlist/%.spice
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/gds/$*_magic.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*_magic.log; exit 1; }

build/gds/bias.gds: build/gds/bias_magic.gds layout/extblock.py
	$(PYTHON_EXE) layout/extblock.py $< $@

# The OTA has no poly resistor, so Magic's GDS is used as written
build/gds/ota.gds: build/gds/ota_magic.gds
	cp $< $@

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml tools/merge_devices.tcl
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	tclsh tools/merge_devices.tcl build/extracted/$*.spice $@

# Pictures of the layouts for the documents, committed beside this rule
doc/bias_layout.png doc/ota_layout.png: doc/%_layout.png: build/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Real-number model against the transistors at one corner
model-check: all
	signoff sim signoff/pga.toml model --corner $(CORNER)

# Long THD runs outside CI, two simulations at a time, recorded in the THD sweep
SWEEP_CORNERS ?= tt,ff_hot
SWEEP_GAINS ?= 1,8
sweep-thd: all
	signoff sim signoff/pga.toml thd -j 2 --corner $(SWEEP_CORNERS) --at gain=$(SWEEP_GAINS) \
	  --out build/sweep_thd

# Each block's shortest bench at the crossing corners, once, outside CI
# Every run goes on after a missed row, so that the record holds every crossing, and the target
# fails at the end if any run missed.
CROSSINGS := ff_hot_high tt_hot ss_cold_high ss_hot_bcs ff_hot_bcs ff_cold_wcs tt_wcs tt_bcs
crossings: all
	@status=0; for corner in $(CROSSINGS); do \
	  echo "== crossing $$corner"; \
	  signoff sim signoff/crossings.toml sampler_ron cmfb_block ctrl_gates ota_loop -j 4 \
	    --corner $$corner --out build/crossings/$$corner/blocks || status=1; \
	  signoff sim signoff/crossings.toml ota_op --schematic --corner $$corner \
	    --out build/crossings/$$corner/ota_op || status=1; \
	  signoff sim signoff/crossings.toml startup --corner $$corner --at ramp_us=1 \
	    --out build/crossings/$$corner/startup || status=1; \
	  signoff sim signoff/crossings.toml func --corner $$corner --at gain=8 \
	    --out build/crossings/$$corner/func || status=1; \
	done; exit $$status

# Triode nulling devices against fixed rppd resistors of their resistance at tt, on the schematic,
# outside CI. Every run goes on after a failed one, and the target fails at the end if any failed.
NULLING_CORNERS := tt,ss,ss_cold,ff,ff_hot
compare-nulling: netlist logic build/bench/pga_open.spice
	@status=0; for design in tracking fixed; do \
	  swap=""; zero=ota_op; \
	  if [ $$design = fixed ]; then \
	    swap="-D ota_schematic=spice/ota_fixed_nulling.spice"; zero=fixed_zero; \
	  fi; \
	  echo "== $$design nulling"; \
	  signoff sim signoff/pga.toml $$zero --schematic -j 3 --corner $(NULLING_CORNERS) $$swap \
	    --out build/compare_nulling/$$design/zero || status=1; \
	  signoff sim signoff/pga.toml loop --schematic -j 3 --corner $(NULLING_CORNERS) --at gain=1 \
	    $$swap --out build/compare_nulling/$$design/loop || status=1; \
	  signoff sim signoff/pga.toml settle --schematic -j 3 --corner $(NULLING_CORNERS) --at gain=8 \
	    $$swap --out build/compare_nulling/$$design/settle || status=1; \
	done; \
	tclsh tools/nulling_table.tcl build/compare_nulling || status=1; \
	exit $$status

clean:
	rm -rf build spec

# Logic testbench in Icarus, and the logic through the OpenROAD flow
.PHONY: logic-bench flow
logic-bench: logic
	tclsh logic/bench.tcl

flow:
	tclsh flow/flow.tcl
