# ----------------------------------------------------------------------------
# Makefile               Mastertrim build, channel run and tests
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := mt_bias mt_vga mt_vga_bias mt_ota mt_cmfb mt_integ mt_dac mt_comp
RTL   := rtl/mt_ctrl.sv rtl/mt_ctrl_cosim.sv

LEVELS := mt_servo mt_channel_core mt_channel

# drawn blocks: each has its Magic script in layout/
DRAWN := $(sort $(patsubst layout/%.tcl,%,$(wildcard layout/mt_*.tcl)))

LVS_NETLISTS   := $(CELLS:%=build/lvs/%.spice)
SIM_NETLISTS   := $(CELLS:%=build/netlist/%.spice)
LEVEL_NETLISTS := $(LEVELS:%=build/netlist/%.spice)

# ----------------------------------------------------------------------------
# Whole channel at typical
# ----------------------------------------------------------------------------

.PHONY: all
all: build
	signoff sim signoff/mastertrim.toml tone --corner tt
	signoff sim signoff/mastertrim.toml loops --corner tt

.PHONY: build
build: netlist rtl model

.PHONY: test
# The configurations run side by side, each into its own log, which is
# printed once both have ended; either one failing fails the target.
test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/test
	@status=0; jobs=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config > build/test/$$name.log"; \
	    signoff run $$config > build/test/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	for job in $$jobs; do \
	    wait $${job%%:*} || status=1; \
	    cat build/test/$${job#*:}.log; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

.PHONY: rtl
rtl: build/rtl/mt_ctrl_cosim.vvp

build/rtl/mt_ctrl_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s mt_ctrl_cosim $(RTL)

# Self-checking bench and reset test, each built from source into build/sar
.PHONY: sar
sar:
	$(PYTHON) tools/run_icarus.py sar_bench --strict
	$(PYTHON) tools/run_icarus.py sar_reset --strict

# mt_ctrl through the stock flow at the slow and fast corners, into build/flow
.PHONY: flow
flow:
	PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) $(PYTHON) flow/sar_flow.py

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

.PHONY: netlist
netlist: $(SIM_NETLISTS) $(LEVEL_NETLISTS) $(LVS_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(dir $@) -N $(notdir $@) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; exit 1; }

build/lvs/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_netlist 1' \
	    -o $(dir $@) -N $(notdir $@) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; exit 1; }

$(SIM_NETLISTS): build/netlist/%.spice: build/xschem/%.spice tools/wireload.py
	@mkdir -p $(dir $@)
	$(PYTHON) tools/wireload.py $< $@

# The benches include these copies; LVS and the product keep spice/ as written.
$(LEVEL_NETLISTS): build/netlist/%.spice: spice/%.spice tools/wireload.py
	@mkdir -p $(dir $@)
	$(PYTHON) tools/wireload.py --level $< $@

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------

# Each block's shortest bench at the supply, temperature and passive crossings,
# and IM3 at the ends of the input common mode and of the trim. The table and
# every log land in build/crossings.
CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: build
	$(PYTHON) tools/crossings.py --config crossings/mastertrim_crossings.toml --out build/crossings -j $(CROSSINGS_JOBS)

# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------

MODEL_RUNS := $(PYTHON) -m mastertrim.model_runs

.PHONY: model
model: build/mt_channel.osdi

build/mt_channel.osdi: model/mt_channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# The long runs take the parameters that the model testbench printed at each
# corner. The spectrum and the plots use those of tt.
CORNERS := tt ss ff

# A target that writes several records keeps them in build/records/out until
# its last run has ended. Each record names the commit that it ran at, and an
# earlier record of the same target already in the project would mark the
# tree as changed.
RECORD_OUT := build/records/out

.PHONY: model-parameters
model-parameters: build
	@mkdir -p $(RECORD_OUT)
	for corner in $(CORNERS); do \
	    signoff sim signoff/mastertrim.toml model --corner $$corner --out build/signoff/model_$$corner || exit 1; \
	    $(MODEL_RUNS) parameters build/signoff/model_$$corner/spec/model/$$corner/command.log \
	        $(RECORD_OUT)/parameters_$$corner.txt || exit 1; \
	done
	for corner in $(CORNERS); do cp $(RECORD_OUT)/parameters_$$corner.txt model/; done

.PHONY: settling
settling: model
	@mkdir -p $(RECORD_OUT)
	$(MODEL_RUNS) settling model/parameters_tt.txt $(RECORD_OUT)/settling
	$(MODEL_RUNS) settling model/parameters_ss.txt $(RECORD_OUT)/settling_ss
	$(MODEL_RUNS) settling model/parameters_ff.txt $(RECORD_OUT)/settling_ff
	cp $(RECORD_OUT)/settling.txt $(RECORD_OUT)/settling_ss.txt $(RECORD_OUT)/settling_ff.txt model/results/

.PHONY: spectrum
spectrum: model
	$(MODEL_RUNS) spectrum model/parameters_tt.txt model/results/spectrum

.PHONY: clean
clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------

# Each writes its figures to records/, failures too, with the commit it ran on.
# The gain step also runs at ss, the corner where the servo settles slowest.
.PHONY: gain-step
gain-step: build
	@mkdir -p $(RECORD_OUT)
	status=0; for corner in tt ss; do \
	    $(PYTHON) tools/record.py gain_step --corner $$corner \
	        --out $(RECORD_OUT)/gain_step_$$corner.txt || status=1; \
	done; cp $(RECORD_OUT)/gain_step_tt.txt $(RECORD_OUT)/gain_step_ss.txt records/; exit $$status

# The trim from a supply ramp from zero, at ramps of 1 and 10 us, and the
# static search's code at the same offset. Each target copies its own
# records, so run and commit one before the other.
POWER_UP_RAMPS := 1u 10u
POWER_UP       := $(foreach ramp,$(POWER_UP_RAMPS),$(CORNERS:%=trim_power_up_%_$(ramp)s.txt))

.PHONY: trim-power-up trim-static
trim-power-up: build
	@mkdir -p $(RECORD_OUT)
	for ramp in $(POWER_UP_RAMPS); do for corner in $(CORNERS); do echo $$corner $$ramp; done; done | \
	xargs -P $(RECORD_JOBS) -n 2 sh -c '$(PYTHON) tools/record.py trim_power_up --corner $$0 \
	    --at ramp=$$1 --out $(RECORD_OUT)/trim_power_up_$$0_$$1s.txt'; \
	status=$$?; for record in $(POWER_UP); do cp $(RECORD_OUT)/$$record records/; done; exit $$status

trim-static: build
	@mkdir -p $(RECORD_OUT)
	status=0; for corner in $(CORNERS); do \
	    $(PYTHON) tools/record.py trim_static --corner $$corner \
	        --out $(RECORD_OUT)/trim_static_$$corner.txt || status=1; \
	done; for corner in $(CORNERS); do cp $(RECORD_OUT)/trim_static_$$corner.txt records/; done; \
	exit $$status

# Second-order figures, compression and headroom of the channel at each corner,
# through tools/sweep_record.py. The runs stay in build/records. Every point is
# given in full, because a row's own list stays in force for each parameter
# that --at leaves out.
RECORD_JOBS ?= 2
SWEEP       := $(PYTHON) tools/sweep_record.py -j $(RECORD_JOBS)
INPUT_MID   := --at vcm_in=0.9
CORNER_TT   := --corner tt --at vdd=1.8 --at temp=27 $(INPUT_MID)
CORNER_SS   := --corner ss --at vdd=1.62 --at temp=-40 $(INPUT_MID)
CORNER_FF   := --corner ff --at vdd=1.98 --at temp=85 $(INPUT_MID)

# IIP2 from the im3 testbench, CMRR and PSRR at 1 MHz with and without offset
# and over mismatch
.PHONY: rejection
rejection: build
	@mkdir -p $(RECORD_OUT)
	$(SWEEP) im3 --config signoff/mastertrim.toml --make rejection \
	    --figures im3_dbc im2_dbc iip2_dbm \
	    --call "$(CORNER_TT) --at vos_in_mv=0,15" \
	    --call "$(CORNER_SS) --at vos_in_mv=0,15" \
	    --call "$(CORNER_FF) --at vos_in_mv=0,15" \
	    --out $(RECORD_OUT)/iip2.txt
	$(SWEEP) rejection --make rejection --figures gain_db cmrr_db psrr_db \
	    --call "--corner tt,ss,ff --samples 0 --at vos_in_mv=0,15" \
	    --call "--corner tt,ss,ff --samples 10 --at vos_in_mv=15" \
	    --out $(RECORD_OUT)/rejection.txt
	cp $(RECORD_OUT)/iip2.txt $(RECORD_OUT)/rejection.txt records/

# IM3 at 400 mVppd a tone and the 1 dB compression point of each gain code
.PHONY: gain-codes
gain-codes: build
	$(SWEEP) gain_codes --make gain-codes \
	    --figures $(foreach g,0 1 2 3 4,im3_g$(g)_dbc p1db_g$(g)_vpk) \
	    --call "--corner tt,ss,ff --samples 0" \
	    --out records/gain_codes.txt

# Output common mode and the tails' margin at both supply ends
.PHONY: headroom
headroom: build
	$(SWEEP) im3 --config signoff/mastertrim.toml --make headroom \
	    --figures out_cm_v vga_tail_margin_v im3_dbc compression_db --slope out_cm_v \
	    --call "--corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-40,85 $(INPUT_MID) --at vos_in_mv=15" \
	    --out records/headroom.txt

# The datasheet's plots, from testbench runs at tt and the model's settling
# runs. The runs stay in build/records and build/model_runs.
RECORD_SIM := signoff sim records/records.toml

.PHONY: plots
plots: build settling
	$(RECORD_SIM) curves --corner tt --samples 0 --out build/records/curves
	$(RECORD_SIM) im3 --corner tt --samples 0 --out build/records/im3
	$(RECORD_SIM) trim --corner tt --samples 0 --at vos_in_mv=15,-15 --out build/records/trim
	$(PYTHON) tools/plots.py

# ----------------------------------------------------------------------------
# Wire resistance of the drawn blocks, outside CI
# ----------------------------------------------------------------------------

# Each drawn block extracted with resistance (Magic's extresist), then the
# tone testbench at tt and the noise testbench at ss and 85 C with
# sign-off's capacitance-only netlists, with each block's resistance netlist
# in turn, and with all of them. The runs stay in build/rc_record.
RC_JOBS ?= 3

.PHONY: rc-record
rc-record: build
	@mkdir -p $(RECORD_OUT)
	$(PYTHON) tools/rc_record.py $(DRAWN:%=--block %) -j $(RC_JOBS) \
	    --out $(RECORD_OUT)/rc_record.txt; status=$$?; \
	cp $(RECORD_OUT)/rc_record.txt records/; exit $$status

# ----------------------------------------------------------------------------
# Layout of mt_vga
# ----------------------------------------------------------------------------

MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

# every sign-off configuration simulates the drawn blocks extracted
build: layout

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep -q '^$*: ' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }

.PHONY: layout-png
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@
