SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lugsca.toml
BENCH ?= stage
CORNER ?= tt

LEAVES := ota_core boost_n boost_p cmfb bias tgate tgate_tap clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota_core boost_n boost_p cmfb bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

.PHONY: all setup netlists layout logic sim settle-halved stage-mismatch crossings gainerr-corners \
  ota-gm offset-split layout-plot plot flow datasheet-plots chop-record signoff check test clean

all: netlists logic

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# each netlist gets its own folder because xschem runs that start together
# can clobber one another's output
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem/$* $(CURDIR)/$< > build/xschem/$*/xschem.log 2>&1
	@test -s build/xschem/$*/$*.spice || { cat build/xschem/$*/xschem.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' build/xschem/$*/$*.spice || { echo "$*: netlist has no .subckt line"; exit 1; }
	cp build/xschem/$*/$*.spice $@

layout: $(LAYOUTS) $(MERGED)

# the generated devices' .mag files go to a folder of each leaf, and the GDS carries them all
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/build.tcl
	@mkdir -p build/layout
	rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/$*.log 2>&1 || \
	  { tail -30 build/layout/$*.log; echo "layout of $* failed"; exit 1; }
	@test -s $@ || { tail -30 build/layout/$*.log; echo "no layout for $*"; exit 1; }

build/layout/boost_n.gds build/layout/boost_p.gds: layout/boost.tcl

# Magic's extraction, one device a finger, then the fingers of each device merged into one
# device of nf fingers as the schematic draws it, every capacitor kept
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.toml
	rm -f $@
	signoff extract layout/extract.toml $* > build/layout/$*.extract.log 2>&1 || \
	  { tail -20 build/layout/$*.extract.log; echo "extraction of $* failed"; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.extract.log; echo "no extraction of $*"; exit 1; }

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	@mkdir -p build/merged
	python3 scripts/merge_fingers.py $< $@

logic: build/logic/gain_ctrl.spice

build/logic/gain_ctrl.spice: rtl/gain_ctrl.sv scripts/synth_logic.tcl scripts/logic_spice.py
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -c scripts/synth_logic.tcl
	python3 scripts/logic_spice.py build/logic/gain_ctrl.json \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice gain_ctrl $@

sim: all layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# settle again with half the maximum step; t_ns must move by less than 2 ns
settle-halved: all layout
	signoff sim $(CONFIG) settle --corner $(CORNER) --at maxstep=0.5e-9 --out build/signoff/settle_halved

# the stage's full-scale conversions with five mismatch seeds at ss_cold, outside CI: the
# output headroom under offset (swing_error_pct_fs) and the output common mode after reset
stage-mismatch: all layout
	signoff sim $(CONFIG) stage --corner ss_cold --samples 5 --out build/signoff/stage_mismatch

# corners beyond the locked five, outside CI: ff at 125 C on 1.7 V, and the passives' corner
# against the transistors' (diag/lugsca_extra.toml); each block's shortest bench once at each
EXTRA := diag/lugsca_extra.toml
CROSSING_BENCHES := ota loops startup noise settle

crossings: all layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(EXTRA) $$bench --corner ff_hot --at vdd=1.7 --out build/signoff/crossings/ff_hot_1v7/$$bench || status=1; \
	  signoff sim $(EXTRA) $$bench --corner ss_lowrc --out build/signoff/crossings/ss_lowrc/$$bench || status=1; \
	  signoff sim $(EXTRA) $$bench --corner ff_highrc --out build/signoff/crossings/ff_highrc/$$bench || status=1; \
	done; exit $$status

# the gain error's 30 mismatch samples at the two extreme corners, outside CI
gainerr-corners: all layout
	signoff sim $(CONFIG) gainerr --corner ss_cold --samples 30 --out build/signoff/gainerr_ss_cold
	signoff sim $(CONFIG) gainerr --corner ff_hot --samples 30 --out build/signoff/gainerr_ff_hot

# device-level prints, which need the schematic: drawn cells run without their wire loads here
ota-gm: all
	signoff sim $(EXTRA) ota_gm --corner $(CORNER) --schematic --out build/signoff/ota_gm

offset-split: all
	signoff sim $(EXTRA) offset_split --corner tt --schematic --samples 30 --out build/signoff/offset_split

# gain_ctrl through the stock OpenROAD flow at its slow and fast corners, into build/flow
flow:
	SIGNOFF_DIR= bash flow/run.sh

# the drawn amplifier's layout as a small PNG for the README
layout-plot: build/layout/ota_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/ota_core.gds doc/plots/ota_core_layout.png 700

# the datasheet's curves in doc/plots, from four bench runs kept in build/signoff/datasheet;
# signoff sim runs corners in parallel unless told otherwise
DATASHEET := build/signoff/datasheet

datasheet-plots: setup all layout
	signoff sim $(CONFIG) settle --corner tt,ss_hot -j 1 --out $(DATASHEET)/settle
	signoff sim $(CONFIG) model_params --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out $(DATASHEET)/params
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(DATASHEET)/model
	signoff sim $(CONFIG) noise --corner tt -j 1 --out $(DATASHEET)/noise
	python3 scripts/plot_datasheet.py --settle $(DATASHEET)/settle --params $(DATASHEET)/params \
	  --model $(DATASHEET)/model --noise $(DATASHEET)/noise --out doc/plots

# the model's 4096-conversion records at 3 sigma of offset, plain and chopped, outside CI: the
# residual offset and the rms of the mean of N conversions, in build/chop_record and a plot
chop-record: setup
	python3 scripts/chop_record.py

# the stage bench at tt and its waveform
STAGE_TABLE := build/signoff/plot/spec/stage/tt/stage.dat

plot: setup all layout
	signoff sim $(CONFIG) stage --corner tt --out build/signoff/plot
	python3 scripts/plot_stage.py $(STAGE_TABLE) doc/plots/stage_tt.png --title "stage bench, tt, extracted"

# at most four runs at a time: each whole-stage run carries about 550 MB of per-device model
# data, and eight side by side took 30% more CPU time each than four
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -lt 4 ] && echo $$n || echo 4)

signoff: all layout
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

check: setup all
	python3 -m pytest -q tests

test: all layout check
	@echo "pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	@set -o pipefail; mkdir -p build; status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; exit $$status

clean:
	rm -rf build
