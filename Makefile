# Virlo build, benches and checks

PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := virlo_sf virlo_oa virlo_amp2 virlo_cmp virlo_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(filter-out rows antenna,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/virlo.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all netlists rtl synth routed chain trim noise logic flow idle startup gain trip stab model split sustain sfmode silence \
        layout pex falsewake crossings figures tables test check clean

all: netlists rtl synth layout

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# CONTROLLER
rtl: build/rtl/virlo_ctrl_cosim.vvp

build/rtl/virlo_ctrl_cosim.vvp: rtl/virlo_ctrl.sv rtl/virlo_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/virlo_ctrl.sv rtl/virlo_ctrl_cosim.sv

synth: build/synth/virlo_ctrl.v build/synth/virlo_ctrl_routed.spice

build/synth/virlo_ctrl.v: rtl/virlo_ctrl.sv flow/synth.tcl
	@mkdir -p build/synth
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c flow/synth.tcl

build/synth/virlo_ctrl_cells.spice: build/synth/virlo_ctrl.v flow/netlist_spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/netlist_spice.py --verilog $< --output $@

build/synth/virlo_ctrl_routed.spice: flow/virlo_ctrl_routed.v flow/netlist_spice.py
	@mkdir -p build/synth
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/netlist_spice.py --verilog $< --output $@

# The flow bench fails until the committed netlist matches a fresh run, so this
# follows every change to the RTL, flow/config.mk or the SDC.
routed:
	$(PYTHON) benches/flow.py --write-routed flow/virlo_ctrl_routed.v

# BENCHES AT ONE CORNER
chain trim noise idle startup gain trip stab model split sustain sfmode silence: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: rtl
	$(PYTHON) benches/logic.py

flow: synth
	$(PYTHON) benches/flow.py

# DRAWN BLOCKS
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.antenna)

build/layout/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -n "^Error" build/layout/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# signoff runs no antenna rules on an analog block, so Magic's own check runs here. Its
# extraction writes .ext files, hence a scratch folder for each block.
build/layout/%.antenna: build/layout/%.gds layout/antenna.tcl
	@rm -rf build/antenna/$* $@
	@mkdir -p build/antenna/$*
	cd build/antenna/$* && LAYOUT=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/antenna.tcl \
	  < /dev/null > antenna.log 2>&1 || { tail -20 antenna.log; exit 1; }
	@! grep -n "^Error" build/antenna/$*/antenna.log
	@count=$$(sed -n 's/^antenna violations: \([0-9][0-9]*\)$$/\1/p' build/antenna/$*/antenna.log); \
	  test -n "$$count" || { echo "$*: Magic gave no antenna count"; tail -20 build/antenna/$*/antenna.log; exit 1; }; \
	  echo "$*: $$count antenna violations"; \
	  test "$$count" -eq 0 || { grep "^Feedback #" build/antenna/$*/antenna.log | head; echo "$*: antenna check failed"; exit 1; }
	@touch $@

pex: layout netlists
	@for cell in $(LAYOUTS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# CROSSINGS
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES := gain stab noise trip startup sfmode
crossings: all
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	done; done

# FALSE WAKES
falsewake: all
	signoff sim benches/falsewake.toml falsewake --corner tt --samples 0

# DATASHEET
# Both read the folders of a whole signoff run, by default this tree's last one.
RUN ?= build/signoff
PLOT_PYTHON ?= $(PYTHON)
figures: layout
	$(PLOT_PYTHON) doc/plot_figures.py $(RUN)/virlo

tables:
	$(PYTHON) doc/tables.py $(RUN) "$(COMMIT)" "$(DATE)"

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
