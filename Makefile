PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF_JOBS ?= $(shell nproc)

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_VERILOG := $(addprefix $(KIT)/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

LEAVES := sd_capnet sd_fc sd_ab sd_bias sd_ls sd_por sd_pwr
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all deps netlists seq flow flow-png model-params lvs-netlist layout layout-png kit-rules unit signoff pending check \
	demo crossings por-spread supply-order datasheet-plots datasheet-table clean
.DELETE_ON_ERROR:

all: netlists seq build/blocks/sd_capnet.spice

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist when several start at once, so the file is tested.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/xschem/$*.log; exit 1; }

# sd_capnet's block bench still needs the leaf as a subcircuit once the drawn core replaces it in the library.
build/blocks/sd_capnet.spice: build/xschem/sd_capnet.spice
	@mkdir -p $(@D)
	{ echo '* sd_capnet with its wire loads, written by make from build/xschem/sd_capnet.spice'; \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\*/d' -e '/^\.end$$/d' $<; } > $@

# DRAWN CORE
# LVS compares against the leaves without their estimated wire loads, because ideal capacitors fail the match.
LVS_LEAVES := sd_capnet sd_fc sd_ab sd_bias

lvs-netlist: build/lvs/sd_core.spice

build/lvs/sd_core.spice: $(LVS_LEAVES:%=build/xschem/%.spice) spice/sd_amp.spice spice/sd_core.spice
	@mkdir -p $(@D)
	{ echo '* sd_core for LVS, written by make from the xschem leaves and spice/ without cparasitic loads'; \
	  for f in $(LVS_LEAVES:%=build/xschem/%.spice); do \
	    sed -e '/cparasitic/d' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\*/d' -e '/^\.end$$/d' $$f; done; \
	  sed -e '/^\.include/d' spice/sd_amp.spice spice/sd_core.spice; } > $@

layout: build/layout/sd_core.gds

# The kit's PCell library writes and removes a fixed file name in the temporary folder, so
# two layouts built at once, as in two planted faults, need folders of their own.
build/layout/sd_core.gds: layout/sd_core.py build/lvs/sd_core.spice
	@mkdir -p $(@D)/tmp
	TMPDIR=$(CURDIR)/$(@D)/tmp $(PYTHON_EXE) layout/sd_core.py build/lvs/sd_core.spice $@

# The committed picture of the drawn core.
layout-png: build/layout/sd_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/sd_core_layout.png 700 900

# Latch-up reach and wide-metal spacing, measured by our own script as well as the kit's deck.
kit-rules: build/layout/sd_core.gds
	$(PYTHON) tools/kit_rules.py $<

# SEQUENCER
SEQ_PORTS := CLK,EN,RANGE,VDD_OK,PU,RST_N,CX_N,PA_IN,PA_CM,PB_IN,PB_CM,PC_IN,PC_CM,READY

seq: build/seq/sd_seq.spice build/seq/sd_seq_cosim.vvp

build/seq/stdcell.lib: $(STDCELL_LIB)
	@mkdir -p $(@D)
	ln -sfn $< $@

# abc can hang with a long TMPDIR, so it gets /tmp.
build/seq/sd_seq_syn.v: rtl/sd_seq.sv tools/synth_seq.ys build/seq/stdcell.lib
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/sd_seq_synth.log -s tools/synth_seq.ys
	@cat build/seq/sd_seq_stat.txt

build/seq/sd_seq.spice: build/seq/sd_seq_syn.v tools/vlog2spice.py $(STDCELL_SPICE) Makefile
	$(PYTHON) tools/vlog2spice.py $< --kit $(STDCELL_SPICE) --top sd_seq \
		--ports $(SEQ_PORTS) --power VDDS --ground VSS --out $@

# The event-driven form for d_cosim. The wrapper goes first, so that its timescale covers the
# netlist, and -s names the top because the cell library leaves every unused cell as a root.
build/seq/sd_seq_cosim.vvp: spice/sd_seq_cosim.sv build/seq/sd_seq_syn.v $(STDCELL_VERILOG)
	iverilog -g2012 -s sd_seq_cosim -o $@ $^ > build/seq/sd_seq_cosim.log 2>&1 || { cat build/seq/sd_seq_cosim.log; exit 1; }

# SEQUENCER THROUGH OPENROAD
SEQ_GDS := build/flow/results/ihp-sg13g2/sd_seq/base/6_final.gds

flow:
	$(PYTHON) flow/seq_flow.py

$(SEQ_GDS):
	$(PYTHON) flow/seq_flow.py

# The committed picture of the routed block.
flow-png: $(SEQ_GDS)
	$(PYTHON_EXE) tools/layout_png.py $< doc/sd_seq_routed.png 600 600

# MODEL PARAMETERS
# The sequencer's bench reads the model's parameters from these files, one a corner, which the
# model bench writes from its block simulations of the drawn core.
MODEL_CORNERS := tt slow_cold slow_hot fast_hot

model-params: all layout
	@rm -rf build/model
	@for corner in $(MODEL_CORNERS); do echo $$corner; done | xargs -P 4 -I {} sh -c \
		'signoff sim signoff/segue.toml model --corner {} -j 1 --out build/model/{} > build/model-{}.log 2>&1; \
		 status=$$?; tail -n 3 build/model-{}.log; exit $$status'
	@mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
		cp build/model/$$corner/spec/model/$$corner/model_params.txt model/params/$$corner.txt || exit 1; done

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
# The whole circuit wakes at x1, changes to x4 and settles, at the typical corner.
demo: deps all layout
	signoff sim signoff/segue.toml func --corner tt --out build/signoff/demo
	$(PYTHON) tools/plot_func.py build/signoff/demo/spec/func/tt/func.dat build/func_tt.png
	@echo "plot: build/func_tt.png"

# TESTS
unit: deps all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@status=0; \
	signoff run signoff/sd_core.toml -j $(SIGNOFF_JOBS) || status=$$?; \
	signoff run signoff/segue.toml -j $(SIGNOFF_JOBS) || status=$$?; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The open items are printed whatever the verdict.
check: unit kit-rules
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# CROSSINGS (outside CI)
# Each block's shortest bench at the corners of crossings/crossings.toml.
CROSS_CORNERS := slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
CROSS_BENCHES := gain step loop loop_reset capnet_block ls_block por_block seq_block
CROSS_JOBS ?= 4

crossings: all layout
	@mkdir -p build/crossings
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do echo "$$bench $$corner"; done; done | \
	xargs -P $(CROSS_JOBS) -L 1 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 \
		--out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
		echo "== $$bench at $$corner"; grep -v '^Not a sign-off' build/crossings/$$bench-$$corner.log | tail -n 6; \
	done; done | tee build/crossings/summary.txt

# DETECTOR SPREAD (outside CI)
# The supply detector's four thresholds over the mismatch samples of detector_at_minimum.
SPREAD_OUT ?= build/por_spread

por-spread: all layout
	signoff sim benches/por_spread/por_spread.toml por_thresholds -j $(SIGNOFF_JOBS) --out $(SPREAD_OUT)
	@cat $(SPREAD_OUT)/spec/table.md

# SUPPLY ORDER (outside CI)
# Each supply first, VDDD lost and returning, dropouts, a slow VDDD ramp, EN pulses during the
# rail's ramp and a preset amplify state, on the controls alone, two decks at a time.
ORDER_BENCHES := order_vdd_first order_vddd_first order_vddd_lost \
	order_dropout_2us order_dropout_6us order_dropout_20us order_dropout_200us \
	order_ramp_0v6 order_ramp_0v7 order_ramp_0v8 order_ramp_0v9 order_ramp_1v0 \
	order_en_toggle order_preset_amplify
ORDER_CORNERS ?= tt slow_cold fast_hot
ORDER_OUT ?= build/supply_order

supply-order: all layout
	@mkdir -p $(ORDER_OUT)
	@for corner in $(ORDER_CORNERS); do for bench in $(ORDER_BENCHES); do echo "$$bench $$corner"; done; done | \
	xargs -P 2 -L 1 sh -c 'signoff sim benches/supply_order/supply_order.toml $$0 --corner $$1 -j 1 \
		--out $(ORDER_OUT)/$$0-$$1 > $(ORDER_OUT)/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(ORDER_CORNERS); do for bench in $(ORDER_BENCHES); do \
		grep "^$$bench" $(ORDER_OUT)/$$bench-$$corner.log; \
	done; done | tee $(ORDER_OUT)/summary.txt

# DATASHEET (outside CI)
# Curves from the benches at tt with the drawn core extracted, two benches at a time.
PLOT_BENCHES := wake step loop noise hold
PLOT_OUT ?= build/datasheet

datasheet-plots: deps all layout
	@mkdir -p $(PLOT_OUT)
	@for bench in $(PLOT_BENCHES); do echo $$bench; done | \
	xargs -P 2 -L 1 sh -c 'signoff sim signoff/segue.toml $$0 --corner tt -j 1 --out $(PLOT_OUT)/$$0 \
		> $(PLOT_OUT)/$$0.log 2>&1; status=$$?; echo "$$0 exit $$status"; exit $$status'
	@for bench in $(PLOT_BENCHES); do \
		$(PYTHON) tools/plot_datasheet.py $$bench $(PLOT_OUT)/$$bench/spec/$$bench doc/$${bench}_tt.png || exit 1; \
		echo "plot: doc/$${bench}_tt.png"; done

# The datasheet's electrical table from the last whole sign-off run of signoff/segue.toml.
datasheet-table:
	$(PYTHON) tools/datasheet_table.py build/signoff/segue doc/electrical_table.rst --config signoff/segue.toml \
		--note 'gain_error=referred to the VCM pin' --note 'swing=referred to the VCM pin'
	@echo "table: doc/electrical_table.rst"

clean:
	rm -rf build
