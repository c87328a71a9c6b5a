# ------------------------------------------------------------------------------
# Makefile        Build, simulate and sign off the telemetry ADC
# ------------------------------------------------------------------------------

CONFIG   := signoff/adc.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM      := signoff sim $(CONFIG)
COST_DIR ?= build/signoff
TONE     ?= 101k
AMP      ?= -3
PARAMS   ?=
MODEL_TT := build/model_tt

.PHONY: all test unit signoff cost typical corners testmode testmode-exit tm-smoke core model-sndr plots \
        review review-dr1 review-dr3 review-dr4 review-dr5 review-dr6 \
        review-dr7 review-dr9 review-dr2 review-rv18 review-rv19 review-rv24 review-rv26 \
        crossed clean layout core-picture

all: test

# ---------------------------------------------------------------- CI
test: unit layout signoff

unit:
	tclsh tests/run.tcl

# The CPU table is printed even after a failed run, so that CI's log always
# holds the cost of what ran.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || { status=1; break; }; \
	done; \
	echo "==== CPU time of the simulation runs (build/signoff)"; \
	tclsh tools/cost.tcl build/signoff || status=1; \
	if [ $$status -ne 0 ]; then exit $$status; fi
	@echo "==== open items (signoff/pending)"
	@sed -e '/^#/d' -e '/^[[:space:]]*$$/d' signoff/pending

# CPU table of any run folder, for example COST_DIR=build/sim
cost:
	tclsh tools/cost.tcl $(COST_DIR)

# ---------------------------------------------------------------- user runs
typical:
	$(SIM) dc --corner tt

corners:
	$(SIM) dc stability noise startup

testmode:
	$(SIM) testmode --corner tt

# Controller alone in d_cosim against a tester that answers 3 us late
tm-smoke:
	@rm -rf build/tm_smoke && mkdir -p build/tm_smoke
	sed "s|\$$ROOT|$(CURDIR)|g" benches/tm_smoke.sp > build/tm_smoke/tm_smoke.sp
	cd build/tm_smoke && ngspice -b tm_smoke.sp > tm_smoke.log 2>&1
	SIGNOFF_DIR=$(CURDIR)/build/tm_smoke SIGNOFF_VDD=1.8 tclsh tools/testmode_post.tcl

# Whole circuit leaving test mode; the window opens 64 clocks after tm_sel falls
testmode-exit:
	$(SIM) dc --corner tt --at exit=1 --out build/testmode_exit

# ---------------------------------------------------------------- drawn core
# The LVS schematic is the core's cells with their wire estimates left out,
# because the drawn wires replace them.
CORE_CELLS := cells/vtoi.spice cells/divider.spice cells/ring.spice cells/saff.spice cells/vco_core.spice
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco_core.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/vco_core.gds || { echo "make layout: no GDS written" >&2; exit 1; }
	sed -e '/^\.include/d' -e '/^[cC]/d' $(CORE_CELLS) > build/layout/vco_core.spice

core: layout
	signoff run signoff/core.toml

core-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/vco_core.gds doc/vco_core.png

# Model SNDR and spectrum (build/model_sndr/spectrum.png). Without PARAMS the
# blocks are characterised at tt first, as the model bench does; a missed row
# there does not stop the plot, but a failed characterisation leaves no
# parameter file and stops it.
model-sndr:
ifeq ($(PARAMS),)
	-$(SIM) model --corner tt --out $(MODEL_TT)
	tclsh tools/model_sndr.tcl $(MODEL_TT)/spec/model/tt/char/model.params $(TONE) $(AMP) build/model_sndr
else
	tclsh tools/model_sndr.tcl $(PARAMS) $(TONE) $(AMP) build/model_sndr
endif

# The datasheet's spectrum and tuning curves from the model bench's run
# folders (PLOT_RUNS/CORNER/char/model.params), for example after make test.
PLOT_RUNS ?= build/signoff/adc/spec/model

plots:
	tclsh tools/model_sndr.tcl $(PLOT_RUNS)/tt/char/model.params 101k -3 build/plots
	cp build/plots/spectrum.png doc/model_spectrum.png
	tclsh tools/curve_plot.tcl doc/tuning_curve.png $(wildcard $(PLOT_RUNS)/*/char/model.params)

# ---------------------------------------------------------------- design review runs
# Each writes its figures under build/signoff/adc.sim.BENCH; the results are
# recorded in the design review document.
review: review-dr1 review-dr2 review-dr3 review-dr4 review-dr5 review-dr6 review-dr7 review-dr9 \
        review-rv18 review-rv19 review-rv24 review-rv26

review-dr1:
	$(SIM) headroom

review-dr2:
	$(SIM) vco_curve --corner tt

review-dr3:
	$(SIM) dac_charge --corner tt,ss_cold

review-dr4:
	$(SIM) dac_unit --corner tt,ss_hot,ff_cold

review-dr5:
	$(SIM) ota_loop --corner tt,ss_cold

review-dr6:
	$(SIM) startup --corner ff_hot,ss_cold --at tclk=2u --out build/review/dr6_late_clock
	$(SIM) startup --corner ff_hot,ss_cold --at tgap=0.5u --out build/review/dr6_clock_gap
	$(SIM) dc --corner ff_hot,ss_cold --at gap=1 --out build/review/dr6_conversion_gap

review-dr7:
	$(SIM) saff --corner tt,ss_cold

review-dr9:
	$(SIM) dc --corner tt,ss_cold --at vin=-0.48,0.48 --out build/review/dr9_full_scale
	$(SIM) dc --corner tt,ss_cold --at overload=1 --out build/review/dr9_overload

# The second VCO design's own benches, which rows of signoff/adc.toml also read
review-rv18:
	$(SIM) vco_curve headroom

review-rv19:
	$(SIM) ring_range

review-rv24:
	$(SIM) lock

review-rv26:
	$(SIM) r2 --corner tt --samples 30 -j 2

# Each block's shortest bench at the crossed corners of review/crossed.toml,
# outside CI; the figures are read from build/crossed.
CROSSED := ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc

crossed:
	@for bench in bias headroom ota_loop stability noise dac_unit span saff ring lock ring_range; do \
	  signoff sim review/crossed.toml $$bench --corner $(CROSSED) --out build/crossed/$$bench || exit 1; \
	done

clean:
	rm -rf build
