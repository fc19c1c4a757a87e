CELLS := pa_bias pa_match_in pa_predriver pa_driver pa_interstage pa_core pa_match_out
SCH := $(wildcard $(addprefix xschem/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
TCLSH ?= tclsh
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/poppy_vband.toml

.PHONY: all netlists test check psat results base-ac unit-dc clean crossings absmax classf share-100

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlisting $< gave no .subckt $*"; rm -f $@; exit 1; }

# AM-AM at typical, its table and its plot
psat: netlists extracted
	signoff sim $(CONFIG) psat --corner tt > build/psat_tt.txt; status=$$?; cat build/psat_tt.txt; exit $$status
	$(TCLSH) scripts/plot_psat.tcl build/signoff/poppy_vband.sim.psat/spec/psat/tt/post.log doc/psat_tt.png "poppy_vband, tt, pa_core extracted (signoff sim psat --corner tt)"

# BLOCK BENCHES
# plain ngspice at the typical corner, run from build/blocks, results in build/blocks/BENCH.log
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# corner_tt, corner_ss (mos ss, hbt, cap and res wcs) and corner_ff (mos ff, the rest bcs)
corner_models = '.lib $(KIT_MODELS)/cornerMOSlv.lib mos_$(1)' '.lib $(KIT_MODELS)/cornerMOShv.lib mos_$(1)' \
  '.lib $(KIT_MODELS)/cornerHBT.lib hbt_$(2)' '.lib $(KIT_MODELS)/cornerCAP.lib cap_$(2)' \
  '.lib $(KIT_MODELS)/cornerRES.lib res_$(2)'

build/blocks/corner_tt.spice build/blocks/corner_ss.spice build/blocks/corner_ff.spice:
	@mkdir -p $(@D)
	printf '%s\n' $(call corner_models,$(patsubst corner_%.spice,%,$(@F)),$(if $(findstring _tt,$@),typ,$(if $(findstring _ss,$@),wcs,bcs))) > $@

build/blocks/.spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' $(foreach osdi,$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi),'osdi $(osdi)') > $@

block-%: netlists build/blocks/corner_tt.spice build/blocks/corner_ss.spice build/blocks/corner_ff.spice build/blocks/.spiceinit
	cd build/blocks && ngspice -b ../../benches/blocks/$*.sp > $*.log 2>&1; status=$$?; \
	  grep -E '^[a-z_0-9]+ += ' $*.log; exit $$status

# the kick benches simulate the extracted core
block-kick_tt block-kick_slow_hot block-kick_slow_cold block-kick_fast_cold: extracted

unit-dc: block-unit_dc

base-ac: block-base_ac

# RECORDS OUTSIDE CI
# each writes its table under build/ and prints it; the results are copied into doc/ by hand
crossings absmax classf: netlists extracted
	$(TCLSH) scripts/corner_runs.tcl $@ 6

# load-pull of the stage at slow_hot and fast_cold, and the single switch beside the stack at tt and
# fast_cold, each at pa_bias's own levels from the bias block benches
.PHONY: loadpull single-switch
loadpull: netlists extracted block-bias_slow_hot block-bias_fast_cold
	$(TCLSH) scripts/stage_records.tcl loadpull 4

single-switch: netlists extracted block-bias_tt block-bias_fast_cold
	$(TCLSH) scripts/stage_records.tcl single 4

# 100 mismatch samples of the share bench at tt, then their 90th percentile and worst
share-100: netlists extracted
	signoff sim $(CONFIG) share --corner tt --samples 100 -j 6 --out build/share_100 | tee build/share_100.txt
	$(TCLSH) scripts/share_stats.tcl build/share_100

# Line-up at one corner (CORNER=tt by default, any corner of the limits file): each block's gain at
# 60 GHz between its real neighbours, and over the psat staircase the power into and out of each
# block, each stage's DC power and each network's loss; table in build/lineup/$(CORNER)/lineup.md.
# Simulates the drawn core as extracted (make extracted), and stops if that is older than the layout.
.PHONY: lineup
CORNER ?= tt
lineup: netlists extracted
	$(TCLSH) scripts/lineup.tcl $(CORNER)

# DATASHEET CURVES
# AM-AM and wake-up from the whole run under SPEC, S-parameters and unit waveforms from block decks
SPEC ?= build/signoff/poppy_vband/spec
RUN ?= signoff run

.PHONY: curves curve-amam curve-wakeup curve-sparam curve-unit-waves block-diagram

curves: curve-amam curve-wakeup curve-sparam curve-unit-waves block-diagram

curve-amam:
	$(TCLSH) scripts/model_records.tcl amam $(SPEC)/model
	$(TCLSH) scripts/plot_amam.tcl $(SPEC) doc/amam_corners.png "poppy_vband AM-AM, psat bench (points) and model (lines) at four corners\n$(RUN), pa_core extracted, other blocks schematic" build/model

curve-wakeup:
	$(TCLSH) scripts/plot_wakeup.tcl $(SPEC)/wakeup/tt/wakeup_lo.txt $(SPEC)/wakeup/tt/wakeup_mid.txt $(SPEC)/wakeup/tt/wakeup_hi.txt doc/wakeup_tt.png "poppy_vband wake-up, wakeup bench at tt\n$(RUN), pa_core extracted, other blocks schematic"

curve-sparam: block-sparam_tt
	$(TCLSH) scripts/plot_sparam.tcl build/blocks/sparam_tt.txt doc/sparam_tt.png

curve-unit-waves: block-unit_waves_tt
	$(TCLSH) scripts/plot_unit_waves.tcl build/blocks/unit_waves_tt.txt doc/unit_waves_tt.png

block-diagram:
	$(TCLSH) scripts/plot_block_diagram.tcl doc/block_diagram.png

block-buses_ac block-sparam_tt block-unit_waves_tt: extracted

# model AM-AM and EN bursts at every corner with a fitted parameter file (MODEL_PARAMS=folder to point elsewhere)
.PHONY: model-amam model-bursts model-agreement
model-amam model-bursts:
	$(TCLSH) scripts/model_records.tcl $(patsubst model-%,%,$@) $(MODEL_PARAMS)

# README table from the last whole run
results:
	$(TCLSH) scripts/results_table.tcl poppy_vband build/signoff/poppy_vband/spec/values.csv
	$(TCLSH) scripts/results_table.tcl pa_core build/signoff/pa_core/spec/values.csv

test:
	$(TCLSH) tests/run.tcl

check: netlists extracted test
	signoff run $(CONFIG)

clean:
	rm -rf build

# LAYOUT
# pa_core drawn by a Magic script from the kit's PCells, and its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extracted

layout: build/layout/pa_core.gds

# Magic reads commands from stdin after a script error, so stdin is closed and the old GDS removed first.
build/layout/pa_core.gds: layout/pa_core.tcl layout/devices.py
	@mkdir -p $(@D)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }

layout-png: build/layout/pa_core.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/plot_layout.py $< doc/pa_core_layout.png

# The netlist that signoff simulates, without the 41 shorted dummies that double its transient time.
# signoff refuses to extract while the configured netlist is missing, so the extraction runs without it.
# It is a file target, so that a make target that simulates does not extract again under a running bench.
extracted: build/extracted/pa_core_active.spice

build/extracted/pa_core_active.spice: build/layout/pa_core.gds build/xschem/pa_core.spice scripts/drop_dummies.tcl signoff/pa_core.toml
	signoff extract -D extracted= signoff/pa_core.toml pa_core
	$(TCLSH) scripts/drop_dummies.tcl build/extracted/pa_core.spice $@

# the model's AM-AM against the psat bench of the whole run under SPEC
model-agreement:
	$(TCLSH) scripts/model_agreement.tcl $(SPEC)
