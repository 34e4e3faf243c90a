KIT       ?= ihp-sg13g2
PDK_ROOT  ?= /opt/pdk
MODELS    := $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/models
XSCHEMRC  := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/$(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

BUILD     := build
TECH      := hydsize/tech/sg13g2.tcl
SIZING    := design/bgr/sizing.tcl
CELLS     := bgr_q bgr_r
HYDSIZE   := bin/hydsize $(wildcard hydsize/*.tcl)

# xschem writes its history under HOME, which may be empty in CI
XSCHEM    := HOME=$(CURDIR)/$(BUILD)/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
             --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/bgr'

.PHONY: all characterise size schematics netlist devices layout test signoff clean

all: layout

# DEVICE CHARACTERISATION
characterise: $(TECH)
$(TECH): hydsize/characterise.tcl hydsize/block.tcl $(MODELS)/cornerHBT.lib $(MODELS)/sg13g2_hbt_mod.lib \
         $(MODELS)/cornerRES.lib $(MODELS)/resistors_mod.lib \
         $(MODELS)/cornerMOSlv.lib $(MODELS)/sg13g2_moslv_mod.lib \
         $(MODELS)/cornerCAP.lib $(MODELS)/capacitors_mod.lib
	bin/hydsize characterise --kit $(KIT) --out $@

# SIZING
size: $(SIZING)
$(SIZING): targets/bgr.targets signoff/bgr.limits.toml $(TECH) $(HYDSIZE)
	bin/hydsize size targets/bgr.targets --kit $(KIT) --limits signoff/bgr.limits.toml --out $@

# SCHEMATICS AND NETLISTS
# The MOS cells of the block are written with bgr and netlisted on their own
# as well, for their layout.
MOS_CELLS := bgr_mirror bgr_ea bgr_bias bgr_start
CELL_VIEWS := $(foreach cell,bgr_q bgr_r $(MOS_CELLS),design/bgr/$(cell).sch design/bgr/$(cell).sym)

schematics: $(CELLS:%=design/bgr/%.sch) $(MOS_CELLS:%=design/bgr/%.sch) design/bgr/bgr.sch
$(CELL_VIEWS) design/bgr/bgr.sch &: $(SIZING) $(HYDSIZE)
	bin/hydsize write --sizing $(SIZING) --out design/bgr --benches benches

# xschem ends with status 0 on a garbled schematic or a missing symbol, so
# the old netlist is removed first and the new one is checked against the
# sizing. A netlist that fails is removed too, so the next make retries it.
netlist: $(CELLS:%=$(BUILD)/netlist/%.spice) $(MOS_CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/bgr.spice
$(BUILD)/netlist/bgr.spice: $(CELL_VIEWS)
$(BUILD)/netlist/%.spice: design/bgr/%.sch $(SIZING) $(HYDSIZE)
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem; rm -f $@
	$(XSCHEM) -o $(CURDIR)/$(BUILD)/netlist $< || { rm -f $@; exit 1; }
	bin/hydsize netlist $* $@ --sizing $(SIZING) || { rm -f $@; exit 1; }

# DEVICE GDS FROM THE KIT PCELLS
devices: $(BUILD)/devices/npn13G2.gds $(BUILD)/devices/rppd_unit.gds $(BUILD)/devices/mos.gds
$(BUILD)/devices/npn13G2.gds: layout/npn_pcell.py
	@mkdir -p $(BUILD)/devices; rm -f $@
	klayout -zz -r layout/npn_pcell.py -rd out=$@
	@test -s $@ || { echo "no $@"; exit 1; }

$(BUILD)/devices/rppd_unit.gds: layout/rppd_pcell.py $(SIZING)
	@mkdir -p $(BUILD)/devices; rm -f $@
	klayout -zz -r layout/rppd_pcell.py -rd sizing=$(SIZING) -rd out=$@
	@test -s $@ || { echo "no $@"; exit 1; }

$(BUILD)/devices/mos.gds: layout/mos_pcell.py layout/units.tcl hydsize/block.tcl $(SIZING)
	@mkdir -p $(BUILD)/devices; rm -f $@
	klayout -zz -r layout/mos_pcell.py -rd sizing=$(SIZING) -rd block=hydsize/block.tcl -rd units=layout/units.tcl -rd out=$@
	@test -s $@ || { echo "no $@"; exit 1; }

# LAYOUT
# Magic can end with status 0 after a script error, so the old GDS is removed
# first and the new one must exist.
LAYOUT_CELLS := $(CELLS) bgr_mirror bgr_ea bgr_bias bgr_start
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
MOS_LAYOUT := layout/mos.tcl layout/units.tcl $(SIZING) $(BUILD)/devices/mos.gds

layout: netlist $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
$(BUILD)/layout/bgr_mirror.gds $(BUILD)/layout/bgr_ea.gds: $(BUILD)/layout/%.gds: layout/%.tcl $(MOS_LAYOUT)
	@mkdir -p $(BUILD)/layout; rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null
	@test -s $@ || { echo "no $@"; exit 1; }

$(BUILD)/layout/bgr_bias.gds: layout/bgr_bias.tcl layout/chain.tcl $(MOS_LAYOUT) $(BUILD)/devices/rppd_unit.gds
	@mkdir -p $(BUILD)/layout; rm -f $@
	$(MAGIC) layout/bgr_bias.tcl < /dev/null
	@test -s $@ || { echo "no $@"; exit 1; }

$(BUILD)/layout/bgr_start.gds: layout/bgr_start.tcl layout/chain.tcl $(MOS_LAYOUT) $(BUILD)/devices/rppd_unit.gds $(BUILD)/devices/npn13G2.gds
	@mkdir -p $(BUILD)/layout; rm -f $@
	$(MAGIC) layout/bgr_start.tcl < /dev/null
	@test -s $@ || { echo "no $@"; exit 1; }

$(BUILD)/layout/bgr_q.gds: layout/bgr_q.tcl $(SIZING) $(BUILD)/devices/npn13G2.gds
	@mkdir -p $(BUILD)/layout; rm -f $@
	$(MAGIC) layout/bgr_q.tcl < /dev/null
	@test -s $@ || { echo "no $@"; exit 1; }

$(BUILD)/layout/bgr_r.gds: layout/bgr_r.tcl $(SIZING) $(BUILD)/devices/rppd_unit.gds
	@mkdir -p $(BUILD)/layout; rm -f $@
	$(MAGIC) layout/bgr_r.tcl < /dev/null
	@test -s $@ || { echo "no $@"; exit 1; }

# TESTS AND SIGN-OFF
CENTROID_CELLS := bgr_q bgr_r bgr_mirror bgr_ea bgr_bias

# The suite and sign-off both run, so one failing does not hide the other.
test: layout
	@status=0; \
	tclsh tests/hydsize/all.tcl || status=1; \
	tests/benches/run.sh || status=1; \
	tests/benches/restart.sh || status=1; \
	tests/benches/restart_test.sh || status=1; \
	tests/probes/loop_gain.sh || status=1; \
	tests/probes/margins.sh || status=1; \
	klayout -zz -r tests/layout/centroid_test.py || status=1; \
	klayout -zz -r layout/centroid.py -rd cells="$(CENTROID_CELLS)" -rd layout=$(BUILD)/layout/{cell}.gds \
	    -rd report=$(BUILD)/layout/centroid.txt || status=1; \
	klayout -zz -r tests/layout/wide_space_test.py || status=1; \
	klayout -zz -r layout/wide_space.py -rd cells="$(LAYOUT_CELLS)" -rd layout=$(BUILD)/layout/{cell}.gds \
	    -rd report=$(BUILD)/layout/wide_space.txt || status=1; \
	signoff run signoff/bgr.toml || status=1; \
	exit $$status

signoff: layout
	signoff run signoff/bgr.toml

clean:
	rm -rf $(BUILD) spec
