# ============================================================================
# Makefile  --  netlists, benches and tests of aitch-squelch
# ============================================================================

# PDK_ROOT must come from the environment. Both are expanded late, so the
# error stops only a recipe that runs xschem and other targets build without it.
NO_PDK     = $(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
XSCHEMRC   = $(or $(PDK_ROOT),$(NO_PDK))/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    = $(or $(PDK_ROOT),$(NO_PDK))/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON    ?= python3
CONFIG    := signoff/squelch.toml

CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist ladder layout extract array-in-place plot-layout test tone signoff records record-cm record-passives clean \
        nogate-models repro-stop standin plot-tone record-rshunt record-reltol record-crossed record-dense \
        record-match record-psrr-samples plot-response plot-match plot-psrr

all: netlist ladder layout extract array-in-place

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Drawn capacitor array
# ----------------------------------------------------------------------------

layout: build/layout/cap_array.gds

build/layout/cap_array.gds: layout/cap_array.tcl build/netlist/cap_array.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cap_array.tcl

# The channel benches take the array as signoff extracts it.
extract: build/extracted/cap_array.spice

build/extracted/cap_array.spice: build/layout/cap_array.gds build/netlist/cap_array.spice signoff/cap_array.toml
	signoff extract signoff/cap_array.toml cap_array

array-in-place: build/extracted/cap_array.spice
	$(PYTHON) scripts/array_in_place.py

plot-layout: build/layout/cap_array.gds
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd out=doc/cap_array.png

# ----------------------------------------------------------------------------
# Ladder ratios and modes
# ----------------------------------------------------------------------------

ladder: build/ladder/ratios.json

build/ladder/ratios.json: scripts/ladder_ratios.py
	@mkdir -p build/ladder
	$(PYTHON) scripts/ladder_ratios.py --json $@ > build/ladder/ratios.txt
	@cat build/ladder/ratios.txt

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# The first target to run: the channel model and the decoder at tt, each
# bench characterising its blocks from the kit's transistors first.
.PHONY: model

model: all
	signoff sim $(CONFIG) model decoder --corner tt --out build/model

tone: all
	signoff sim $(CONFIG) tone --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------------
# Each writes its whole printout, failures too, to doc/records/.

records: record-passives record-cm

record-passives: all
	@mkdir -p doc/records
	{ echo "Written by make record-passives: signoff sim of bench passives at each corner."; \
	  for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) passives --corner $$corner; done; } \
	  > doc/records/passives.txt 2>&1 || true
	@cat doc/records/passives.txt

# Block benches and startup at the crossed corners, from a configuration
# outside signoff/ that CI does not run. Two lanes of two corners each keep
# at most two simulations going; a startup run can take 30 minutes.

CROSSED        := benches/crossed.toml
CROSSED_BLOCKS := bias_block sw_block clkgen_block comparator_block passives ota_loop
CROSSED_SIM     = signoff sim $(CROSSED) $$bench --corner $$corner --out build/record/crossed/$$bench.$$corner

record-crossed: all
	@mkdir -p doc/records
	rm -rf build/record/crossed
	@mkdir -p build/record/crossed
	{ echo "Written by make record-crossed: signoff sim of every block bench and of startup at the four crossed corners of benches/crossed.toml, in two lanes."; \
	  start=$$(date +%s); \
	  for lane in "ss_cold_hv ff_hot_lv" "ss_passive_bcs ff_passive_wcs"; do \
	    { for corner in $$lane; do for bench in $(CROSSED_BLOCKS); do $(CROSSED_SIM); done; done; \
	      for corner in $$lane; do bench=startup; $(CROSSED_SIM); done; } \
	      > build/record/crossed/lane.$${lane%% *}.txt 2>&1 & \
	  done; \
	  wait; \
	  cat build/record/crossed/lane.ss_cold_hv.txt build/record/crossed/lane.ss_passive_bcs.txt; \
	  echo "Wall time $$(( $$(date +%s) - start )) s"; } \
	  > doc/records/crossed.txt 2>&1 || true
	@cat doc/records/crossed.txt

# The channel benches on the kit's models with 0.5 us steps and a clock whose
# edges are listed every 2 ns, which let runs through that stop in sign-off
# (failure notes, section 23). Twice the iterations, so kept out of CI; all
# nine runs and the four mismatch samples at tt go at once.

DENSE        := build/dense
DENSE_BENCH  := tone startup supply_ripple
DENSE_SIM     = signoff sim benches/dense.toml $$bench --corner $$corner --out build/record/dense/$$bench.$$corner \
                $$( [ $$corner = tt ] || echo --samples 0 )

record-dense: all
	rm -rf $(DENSE) build/record/dense
	@mkdir -p $(DENSE) build/record/dense doc/records
	cp benches/tone.sp benches/startup.sp benches/supply_ripple.sp benches/drive.inc benches/release.inc $(DENSE)/
	sed -i 's|^\.include \.\./spice/|.include ../../spice/|; s|^\.tran 1u {tstop} 0 4u$$|.tran 1u {tstop} 0 0.5u|' $(DENSE)/*.sp
	@test $$(grep -l '^\.tran 1u {tstop} 0 0\.5u$$' $(DENSE)/*.sp | wc -l) -eq 3 || { echo "a deck lost its .tran line"; exit 1; }
	$(PYTHON) scripts/clock_pwl.py --dense --out $(DENSE)/clock.inc
	{ echo "Written by make record-dense: signoff sim of tone, startup and supply_ripple at every corner, kit models, 0.5 us steps, densely listed clock edges."; \
	  start=$$(date +%s); \
	  for corner in tt ss_cold ff_hot; do for bench in $(DENSE_BENCH); do \
	    $(DENSE_SIM) > build/record/dense/$$bench.$$corner.txt 2>&1 & \
	  done; done; \
	  wait; \
	  for corner in tt ss_cold ff_hot; do for bench in $(DENSE_BENCH); do cat build/record/dense/$$bench.$$corner.txt; done; done; \
	  echo "Wall time $$(( $$(date +%s) - start )) s"; } \
	  > doc/records/dense.txt 2>&1 || true
	@cat doc/records/dense.txt

# Comparator edges of the dense tone records against the model, at every
# corner; run after make record-dense, whose records it reads.
record-match:
	@mkdir -p doc/records
	{ echo "Written by make record-match: model.match on the tone records of make record-dense (kit models, 0.5 us steps, densely listed clock edges), paired with the model at each corner."; \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim benches/dense.toml model_match --corner $$corner --out build/record/match.$$corner; \
	  done; } > doc/records/match.txt 2>&1 || true
	@cat doc/records/match.txt

# Solver-option records. The tone deck stops on the kit's models (failure
# notes, section 5), so both sides of each comparison run as the stand-in,
# with the gate current off, through scripts/standin.py.

OPTIONS = $(shell sed -n 's/^options *= *"\(.*\)"/\1/p' $(CONFIG))

record-rshunt: all nogate-models
	@mkdir -p doc/records
	{ echo "Written by make record-rshunt: tone at tt on the gate-current-off models, with rshunt=1e12 as configured and with 1e13."; \
	  $(PYTHON) scripts/standin.py --benches tone --corners tt --out build/record/rshunt12 & \
	  $(PYTHON) scripts/standin.py --benches tone --corners tt --out build/record/rshunt13 \
	    --options "$(subst rshunt=1e12,rshunt=1e13,$(OPTIONS))" > build/record/rshunt13.txt & \
	  wait; cat build/record/rshunt13.txt; } > doc/records/rshunt.txt 2>&1 || true
	@cat doc/records/rshunt.txt

record-reltol: all nogate-models
	@mkdir -p doc/records build/record
	{ echo "Written by make record-reltol: tone and supply_ripple at tt on the gate-current-off models, as configured, with reltol=3e-4, and with reltol=1e-4 and the default abstol."; \
	  $(PYTHON) scripts/standin.py --benches tone supply_ripple --corners tt --out build/record/configured \
	    > build/record/configured.txt & \
	  $(PYTHON) scripts/standin.py --benches tone supply_ripple --corners tt --out build/record/reltol3e4 \
	    --options "$(subst reltol=1e-3,reltol=3e-4,$(OPTIONS))" > build/record/reltol3e4.txt & \
	  $(PYTHON) scripts/standin.py --benches tone supply_ripple --corners tt --out build/record/reltol4 \
	    --options "$(subst abstol=1e-10 ,,$(subst reltol=1e-3,reltol=1e-4,$(OPTIONS)))" > build/record/reltol4.txt & \
	  wait; cat build/record/configured.txt build/record/reltol3e4.txt build/record/reltol4.txt; } \
	  > doc/records/reltol.txt 2>&1 || true
	@cat doc/records/reltol.txt

record-cm: all
	@mkdir -p doc/records
	{ echo "Written by make record-cm: signoff sim of bench tone at ss_cold, source common mode 0.40 and 0.60 V."; \
	  signoff sim $(CONFIG) tone --corner ss_cold --at vcm=0.4,0.6; } \
	  > doc/records/source_cm.txt 2>&1 || true
	@cat doc/records/source_cm.txt

# supply_ripple on twelve fixed-seed mismatch samples at one corner, three
# times the locked row's four; the samples run eight at a time.
SAMPLES_CORNER ?= ff_hot

record-psrr-samples: all
	@mkdir -p doc/records
	{ echo "Written by make record-psrr-samples: signoff sim of bench supply_ripple at $(SAMPLES_CORNER), nominal and 12 fixed-seed mismatch samples (seeds 1 to 12), kit models, tree $$(git describe --always --dirty)."; \
	  signoff sim $(CONFIG) supply_ripple --corner $(SAMPLES_CORNER) --samples 12 -j 8 --out build/record/psrr_samples.$(SAMPLES_CORNER); \
	  for run in $$(ls -d build/record/psrr_samples.$(SAMPLES_CORNER)/spec/supply_ripple/* | sort -V); do \
	    echo "$$(basename $$run): $$(grep -h '^psrr_db' $$run/post.log 2>/dev/null || grep -h -m1 'Timestep too small' $$run/run.log || echo 'no figure')"; \
	  done; } > doc/records/psrr_samples.$(SAMPLES_CORNER).txt 2>&1 || true
	@cat doc/records/psrr_samples.$(SAMPLES_CORNER).txt

# ----------------------------------------------------------------------------
# Diagnosis of transient stops
# ----------------------------------------------------------------------------
# Scratch models with the PSP gate current switched off (swigate 0). They
# serve diagnosis only, never a signed-off figure, and stay under build/.

NOGATE := build/nogate/models

nogate-models: $(NOGATE)/.made

$(NOGATE)/.made:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -rf build/nogate
	mkdir -p build/nogate
	cp -r $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(NOGATE)
	sed -i 's/swigate\( *\)= *1\.0/swigate\1= 0.0/' $(NOGATE)/sg13g2_moslv_parm.lib
	@test "$$(grep -c 'swigate *= *0\.0' $(NOGATE)/sg13g2_moslv_parm.lib)" = 6 \
	  || { echo "expected six sg13_lv model cards with swigate"; exit 1; }
	touch $@

# The channel rows' stand-in while the kit's models stop ngspice: the tone,
# startup and supply_ripple decks at every corner, and supply_ripple's mismatch
# samples at the corners of its row, with the gate current off.
standin: all nogate-models
	@mkdir -p doc/records
	{ echo "Written by make standin: scripts/standin.py, every channel deck at every corner on the scratch models with the PSP gate current off (swigate 0). Stand-in figures, not signed off."; \
	  $(PYTHON) scripts/standin.py; } > doc/records/standin.txt 2>&1 || true
	@cat doc/records/standin.txt

# The datasheet's tone plot, from the stand-in's own tone record at tt.
plot-tone:
	@test -f build/standin/tone_tt/transistors/tone.dat || { echo "no stand-in tone record: run make standin"; exit 1; }
	$(PYTHON) scripts/plot_tone.py build/standin/tone_tt/transistors/tone.dat --out doc/tone_tt.png \
	  --title "tone bench at tt, stand-in with the PSP gate current off (make standin)"

# Datasheet plots from the runs that make them. plot-psrr also reads the
# supply_ripple records of make record-dense.
PLOT_SIM = signoff sim $(CONFIG) $$bench --corner $$corner --out build/plot/$$bench.$$corner > build/plot/$$bench.$$corner.txt

# The response and rejection plots sweep the model built from each corner's
# model bench run, and name that run by date and tree.
PLOT_MODEL = $(foreach c,tt ss_cold ff_hot,$(c)=build/plot/model.$(c)/spec/model/$(c))
PLOT_RUN   = $$(date +%F), tree $$(git describe --always --dirty)

plot-response: all
	rm -rf build/plot/model.* build/plot/response
	@mkdir -p build/plot
	bench=model; for corner in tt ss_cold ff_hot; do $(PLOT_SIM); done
	$(PYTHON) scripts/plot_response.py $(PLOT_MODEL) --work build/plot/response --out doc/response.png \
	  --title "$$(printf 'channel model with the extracted array, parameters at each corner\n(signoff sim of bench model, make plot-response, %s)' "$(PLOT_RUN)")"

# The tone run stops before 15 ms on the kit's models, so the plot takes the
# stand-in's record at ss_cold, with the gate current off.
plot-match:
	@test -f build/standin/tone_ss_cold/transistors/tone.dat || { echo "no stand-in tone record: run make standin"; exit 1; }
	$(PYTHON) scripts/plot_match.py build/standin/tone_ss_cold --out doc/tone_match.png \
	  --title "$$(printf 'tone at ss_cold, first 15 ms, extracted array against the model\nstand-in with the PSP gate current off (make standin, make plot-match)')"

# The transistor points are the supply_ripple figures of the clean-clone CI
# run; samples whose runs stop on the kit's models have none.
plot-psrr: plot-response
	rm -rf build/plot/psrr
	$(PYTHON) scripts/plot_psrr.py $(PLOT_MODEL) --work build/plot/psrr --out doc/psrr.png \
	  --point "tt=86.81" --point "ss_cold=89.42" --point "ff_hot=86.48" \
	  --point "tt, mismatch sample 1=65.66" --point "tt, mismatch sample 2=62.94" \
	  --point "tt, mismatch sample 3=91.93" --point "tt, mismatch sample 4=64.68" \
	  --point "ss_cold, mismatch sample 2=59.90" \
	  --point "ff_hot, mismatch sample 2=62.55" --point "ff_hot, mismatch sample 3=74.93" \
	  --point "ff_hot, mismatch sample 4=75.46" \
	  --points-run "supply_ripple, clean-clone CI of commit e68b94c with the switch gate rail; samples that stop are left out" \
	  --title "$$(printf 'supply rejection of the channel model, parameters at each corner\n(signoff sim of bench model, make plot-psrr, %s)' "$(PLOT_RUN)")"

# Two runs at a time (REPRO_JOBS); the channel runs take several minutes each.
repro-stop: nogate-models
	@mkdir -p doc/records
	{ echo "Written by make repro-stop: benches/repro/comparator.sp (the comparator bench's threshold run, 0.5 us steps) at ss, -20 C, 1.32 V, and benches/repro/reset.sp (trap, rst_n released at 0.5 ms, present and first-cut reset) and benches/repro/edge.sp (gear, 1.3 ms) at tt, each on the kit's models and with the gate current off."; \
	  echo "Tree: commit $$(git rev-parse --short HEAD), uncommitted changes in xschem/ and spice/: $$(git status --porcelain -- xschem spice | awk '{print $$2}' | paste -sd' ' | sed 's/^$$/none/')."; \
	  scripts/repro_stop.sh; } > doc/records/repro_stop.txt 2>&1 || true
	@cat doc/records/repro_stop.txt

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

.PHONY: reset-test

reset-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset.vvp rtl/ctcss_decoder.sv benches/logic/reset_test.sv
	vvp -n build/logic/reset.vvp | tee build/logic/reset.txt
	@grep -qx 'reset_unknowns = 0' build/logic/reset.txt

.PHONY: flow

flow:
	flow/run.sh build/flow
