# =============================================================================
# Makefile  BAMIR readout builds, benches and checks
# =============================================================================
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot

.PHONY: all setup gmid readout check test signoff mixer-linearity block-gains \
        tolerance cmfb-weak op-margins mixer-cm single-polarity phase crossings wake-crossings model-records \
        band-attempts noise-attempts noise-breakdown mismatch-record model-fault resistor-noise curves wake-plot wake-readout mode-changes crosstalk layout extract clean

all: gmid

# ---------------------------------------------------------------- set-up
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

# ---------------------------------------------------------------- tables
gmid: $(PYTHON)
	$(PYTHON) -m bamir.gmid build/gmid

# ---------------------------------------------------------------- main job
readout: $(PYTHON) extract
	signoff sim signoff/bamir.toml readout --corner tt --samples 0

# ---------------------------------------------------------------- tests
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is shown
# whole once all have ended. A readout command runs its ngspice runs one
# after another (BAMIR_WORKERS=1; bamir.toml gives the model and agreement
# commands two at a time), and each configuration gets a share of
# the cores (-j), so that about as many runs go at once as there are cores:
# 24 copies of one readout run at once on 8 cores took 29% more CPU time
# each than 8 copies. bamir holds most of the work, and each other
# configuration runs on one core.
BAMIR_CORES := 7

signoff: extract
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=1; [ $$name != bamir ] || cores=$(BAMIR_CORES); \
	  BAMIR_WORKERS=1 signoff run -j $$cores $$config > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	failed=""; for run in $$runs; do wait $${run%%:*} || failed="$$failed $${run#*:}"; done; \
	for run in $$runs; do cat build/logs/$${run#*:}.log; done; \
	[ -z "$$failed" ] || { echo "signoff: failed:$$failed"; exit 1; }

check: test signoff

# ---------------------------------------------------------------- recorded runs
mixer-linearity: extract
	@mkdir -p build
	@signoff sim -j 3 --out build/mixer_lin signoff/bamir.toml mixer_lin \
	  --corner tt,slow_cold,fast_hot --samples 0 > build/mixer_lin.log 2>&1 || true
	@cat build/mixer_lin.log
	@[ $$(grep -c '^mixer_lin .* flatness_pct=[-0-9]' build/mixer_lin.log) -eq 3 ] || \
	  { echo "mixer-linearity: a corner printed no flatness"; exit 1; }

block-gains: extract
	@for corner in $(CORNERS); do \
	  signoff sim signoff/bamir.toml gains --corner $$corner || exit 1; \
	done

# Readout at two simulator tolerances, to choose the one the error rows need.
tolerance: extract
	BAMIR_RELTOL=1e-4 signoff sim signoff/bamir.toml readout --corner tt --samples 0
	BAMIR_RELTOL=1e-5 signoff sim signoff/bamir.toml readout --corner tt --samples 0

# The CMFB loop with its compensation weakened, in a copy of the tree. The
# patch changes the schematic, so the schematic is simulated even where a
# layout exists. The weakened loop is expected to miss its rows, so signoff's
# exit status is not used, but every load must print its CMFB margin.
cmfb-weak:
	rm -rf build/cmfb_weak && mkdir -p build/cmfb_weak
	git ls-files | tar -cf - -T - | tar -xf - -C build/cmfb_weak
	cd build/cmfb_weak && patch -p1 < tests/cases/ota_cmfb_weak.patch
	-cd build/cmfb_weak && signoff sim -j 2 --schematic signoff/bamir.toml ota --corner tt > ota.log 2>&1
	@cat build/cmfb_weak/ota.log
	@sed -n 's/^ota \([^:]*\):.* \(pm_diff_deg=[^,]*\),.* \(pm_cm_deg=[^,]*\),.*/margin \1 \2 \3/p' build/cmfb_weak/ota.log
	@runs=$$(grep -c '^ota ' build/cmfb_weak/ota.log); \
	margins=$$(grep -c '^ota .* pm_cm_deg=[-0-9]' build/cmfb_weak/ota.log); \
	[ $$runs -gt 0 ] && [ $$margins -eq $$runs ] || \
	  { echo "cmfb-weak: $$margins of $$runs runs printed a CMFB margin"; exit 1; }

# Channel offsets, quad margins out of saturation and quad gm/ID with the excitation off, per
# corner and mismatch sample. Device probes need the schematic, which at DC
# equals the extracted core.
op-margins:
	@signoff sim -j 3 --out build/op_margins_nominal signoff/bamir.toml op --schematic \
	  --corner tt,slow_cold,fast_hot --samples 0 > build/op_margins.log 2>&1 || true
	@signoff sim -j 4 --out build/op_margins signoff/bamir.toml op --schematic \
	  --corner tt,slow_cold,fast_hot --samples 5 >> build/op_margins.log 2>&1 || true
	@printf '%-20s %9s %9s %9s %9s %9s %9s\n' run mixer1_mv mixer2_mv filter1_mv filter2_mv margin_mv quad_gmid
	@runs=0; for log in build/op_margins_nominal/spec/op/*/run.log build/op_margins/spec/op/*/run.log; do \
	  run=$$(basename $$(dirname $$log)); \
	  values=$$(for name in mixer1_offset_mv mixer2_offset_mv filter1_offset_mv filter2_offset_mv quad_margin_mv quad_gm_id; do \
	    sed -n "s/^$$name = \([-0-9.eE+]*\)$$/\1/p" $$log; done); \
	  [ $$(echo $$values | wc -w) -eq 6 ] || { echo "op-margins: $$run printed no figures"; exit 1; }; \
	  printf '%-20s %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f\n' $$run $$values; runs=$$((runs + 1)); \
	done; \
	[ $$runs -eq 18 ] || { echo "op-margins: $$runs of 18 runs"; exit 1; }

# Peaking of the multiplier's output common mode, which shows the damping of
# the PMOS load loop through cmid.
mixer-cm: extract
	@signoff sim -j 3 --out build/mixer_cm signoff/bamir.toml mixcm --corner tt,slow_cold,fast_hot \
	  > build/mixer_cm.log 2>&1 || true
	@cat build/mixer_cm.log
	@[ $$(grep -c '^mixcm .* cm_peaking_db=[-0-9]' build/mixer_cm.log) -eq 3 ] || \
	  { echo "mixer-cm: a corner printed no peaking"; exit 1; }

# Readout errors per mismatch sample with both polarities (error_pct) and
# with each polarity alone. error_mismatch is missed on some samples, so
# signoff's exit status is not used, but every run must print all three.
single-polarity: extract
	@for corner in slow_cold fast_hot; do \
	  BAMIR_WORKERS=2 signoff sim -j 1 --out build/single_polarity/$$corner signoff/bamir.toml readout \
	    --corner $$corner --samples 5; \
	  printf '%-20s %10s %19s %19s\n' run error_pct error_straight_pct error_reversed_pct; \
	  samples=0; \
	  for log in build/single_polarity/$$corner/spec/readout/*/command.log; do \
	    run=$$(basename $$(dirname $$log)); \
	    case $$run in *_sample_*) samples=$$((samples + 1));; esac; \
	    both=$$(sed -n 's/^error_pct = //p' $$log); \
	    straight=$$(sed -n 's/^error_straight_pct = //p' $$log); \
	    reversed=$$(sed -n 's/^error_reversed_pct = //p' $$log); \
	    [ -n "$$both" ] && [ -n "$$straight" ] && [ -n "$$reversed" ] || \
	      { echo "single-polarity: $$run printed no errors"; exit 1; }; \
	    printf '%-20s %10s %19s %19s\n' $$run $$both $$straight $$reversed; \
	  done; \
	  [ $$samples -eq 5 ] || { echo "single-polarity: $$samples of 5 samples ran at $$corner"; exit 1; }; \
	done

# Effective phase between the rf and LO paths, from 20 ohm read at X = +10
# and -10 ohm with the calibration held, at the three corners and the two
# crossings of benches/phase.toml (fast_cold_3v6, and slow_hot_3v0 of
# benches/crossings.toml).
PHASE_CORNERS := tt,slow_cold,fast_hot,fast_cold_3v6,slow_hot_3v0

phase: extract
	@mkdir -p build
	BAMIR_WORKERS=2 signoff sim -j 2 --out build/phase benches/phase.toml phase \
	  --corner $(PHASE_CORNERS) | tee build/phase.log
	@[ $$(grep -c '^phase .* phase_deg=[-0-9]' build/phase.log) -eq 5 ] || \
	  { echo "phase: a corner printed no phase"; exit 1; }

# Readout at tt as built and with 20 fF added between two nets of bamir_top,
# each in a copy of the tree, and the shift of each reading error. The
# floorplan's coupling between those nets must move the error by far less.
CROSSTALK := rf1p_rf2p:rf1p:rf2p lop_rf1p:lop:rf1p

crosstalk: $(PYTHON) extract
	@rm -rf build/crosstalk
	@for case in base $(CROSSTALK); do \
	  name=$${case%%:*}; tree=build/crosstalk/$$name; mkdir -p $$tree/build; \
	  git ls-files | tar -cf - -T - | tar -xf - -C $$tree || exit 1; \
	  cp -r build/extracted build/gds $$tree/build/; ln -s $(CURDIR)/.venv $$tree/.venv; \
	  if [ $$name != base ]; then \
	    nets=$${case#*:}; sed -i "/^\.ends bamir_top/i Cxtalk $${nets%:*} $${nets#*:} 20f" $$tree/cells/bamir_top.spice; \
	    grep -q "^Cxtalk $${nets%:*} $${nets#*:} 20f" $$tree/cells/bamir_top.spice || { echo "crosstalk: $$name not added"; exit 1; }; \
	  fi; \
	  (cd $$tree && BAMIR_WORKERS=2 signoff sim --out run signoff/bamir.toml readout --corner tt --samples 0 \
	     > readout.log 2>&1; cat readout.log) & \
	done; wait
	$(PYTHON) -m bamir.crosstalk build/crosstalk/base/run/spec/readout/tt/command.log \
	  $(foreach case,$(CROSSTALK),$(word 1,$(subst :, ,$(case)))=build/crosstalk/$(word 1,$(subst :, ,$(case)))/run/spec/readout/tt/command.log)

# Block testbenches and the function testbench at the crossings of supply,
# temperature and passives. Missed rows are printed, and a testbench that
# prints no figure fails the target once all have run.
crossings: extract
	@mkdir -p build/crossings; failed=""; \
	for check in startup:current_pct gains:path_phase_deg mixer_lin:flatness_pct ota:pm_cm_deg function:raw_error_pct; do \
	  bench=$${check%:*}; figure=$${check#*:}; \
	  signoff sim -j 2 --out build/crossings/$$bench benches/crossings.toml $$bench \
	    --corner slow_cold_3v6,fast_hot_3v0,slow_cold_bcs,fast_hot_wcs > build/crossings/$$bench.log 2>&1; \
	  cat build/crossings/$$bench.log; \
	  runs=$$(grep -c "^$$bench " build/crossings/$$bench.log); \
	  printed=$$(grep "^$$bench " build/crossings/$$bench.log | grep -c " $$figure=[-0-9]"); \
	  if [ $$runs -lt 4 ] || [ $$printed -ne $$runs ]; then \
	    echo "crossings: $$bench printed $$figure in $$printed of $$runs runs"; failed="$$failed $$bench"; fi; \
	done; \
	[ -z "$$failed" ] || { echo "crossings: failed:$$failed"; exit 1; }

# The wake testbench at 85 C and 3.0 V with the ff, tt and ss processes, the
# first with bcs and the last with wcs passives. Every run must print its
# settling error.
wake-crossings: extract
	@mkdir -p build
	@signoff sim -j 3 --out build/wake_crossings benches/crossings.toml wake \
	  --corner fast_hot_3v0,typical_hot_3v0,slow_hot_3v0 --at vdd=3.0 > build/wake_crossings.log 2>&1 || true
	@cat build/wake_crossings.log
	@[ $$(grep -c '^wake .* error_pct=[-0-9]' build/wake_crossings.log) -eq 3 ] || \
	  { echo "wake-crossings: a corner printed no settling error"; exit 1; }

# Model sweeps of R_TX, frequency, X, temperature and supply at each corner,
# and the datasheet curves drawn from them. The curves need all three corners.
model-records: extract
	@mkdir -p build
	@BAMIR_WORKERS=2 signoff sim -j 3 --out build/model_records benches/records.toml model_records \
	  --corner tt,slow_cold,fast_hot > build/model_records.log 2>&1 || true
	@cat build/model_records.log
	@[ $$(cat build/model_records/spec/model_records/*/command.log | grep -c '^sigma_max_ohm = [-0-9]') -eq 3 ] || \
	  { echo "model-records: a corner printed no records"; exit 1; }
	$(PYTHON) -m bamir.model_plots build/model_records doc

# band_error as built, with the multiplier phase trimmed at each frequency,
# and with the trim and no converter input load, each written to its record
# in doc/attempts.
band-attempts: extract
	@mkdir -p build
	@BAMIR_WORKERS=2 signoff sim -j 3 --out build/band_attempts benches/records.toml band_attempts \
	  --corner tt,slow_cold,fast_hot > build/band_attempts.log 2>&1 || true
	@cat build/band_attempts/spec/band_attempts/*/command.log
	@[ $$(cat build/band_attempts/spec/band_attempts/*/command.log | grep -c '^phase_trim_no_load_band_error_pct = [-0-9]') -eq 3 ] || \
	  { echo "band-attempts: a corner printed no attempts"; exit 1; }
	python3 -m bamir.attempts build/band_attempts doc/attempts

# noise_sigma attempts. Attempt N is the cells of NOISE_BASE with the
# patches doc/attempts/noise_sigma_1.patch to _N.patch applied, and attempt 0
# is those cells as they were. Each runs on the schematic in a copy of this
# tree with those cells: the model at the three corners and the transistor
# rows that the attempts can move, at each row's own corners, and the
# multiplier's flatness. The attempts run side by side. The records go to
# doc/attempts.
NOISE_BASE     := 255e8fd400bde4e7ae4c28a7757939e1cb5b9f47
NOISE_ATTEMPTS := 0 1 2 3
noise-attempts: $(PYTHON)
	@for number in $(NOISE_ATTEMPTS); do \
	  tree=build/noise_attempts/$$number; rm -rf $$tree; mkdir -p $$tree; \
	  git ls-files | grep -v '^cells/' | tar -cf - -T - | tar -xf - -C $$tree || exit 1; \
	  git archive $(NOISE_BASE) cells | tar -xf - -C $$tree || exit 1; \
	  for patch in $$(seq 1 $$number); do \
	    patch -s -d $$tree -p1 < doc/attempts/noise_sigma_$$patch.patch || exit 1; \
	  done; \
	  ln -s $(CURDIR)/.venv $$tree/.venv; \
	  (cd $$tree && mkdir -p run && BAMIR_WORKERS=1 signoff sim -j 3 --schematic --out run/model benches/records.toml noise_model \
	     --corner tt,slow_cold,fast_hot > run/model.log 2>&1; \
	   BAMIR_WORKERS=1 signoff sim -j 3 --schematic --samples 0 --out run/rows signoff/bamir.toml \
	     readout settle wake energy ota > run/rows.log 2>&1; \
	   signoff sim -j 3 --schematic --out run/lin signoff/bamir.toml mixer_lin \
	     --corner tt,slow_cold,fast_hot > run/lin.log 2>&1) & \
	done; wait
	@for number in $(NOISE_ATTEMPTS); do cat build/noise_attempts/$$number/run/*.log; done
	$(PYTHON) -m bamir.noise_attempts build/noise_attempts doc/attempts

# The model at tt on the clean tree and on a copy with the isolation-resistor
# fault, which must move the filter's 2f attenuation. The fault is in the
# MFB network's drawing, so the copy is drawn and extracted again.
model-fault: extract
	rm -rf build/model_fault && mkdir -p build/model_fault
	git ls-files | tar -cf - -T - | tar -xf - -C build/model_fault
	ln -s $(CURDIR)/.venv build/model_fault/.venv
	cd build/model_fault && patch -p1 < tests/faults/mfb_short_riso.patch && $(MAKE) extract
	-signoff sim --out build/model_clean signoff/bamir.toml model --corner tt > build/model_clean.log 2>&1
	-cd build/model_fault && signoff sim signoff/bamir.toml model --corner tt > model.log 2>&1
	@for log in build/model_clean/spec/model/tt/command.log build/model_fault/build/signoff/bamir.sim.model/spec/model/tt/command.log; do \
	  grep -q '^atten1_2f_db = [-0-9]' $$log || { echo "model-fault: $$log printed no attenuation"; exit 1; }; \
	  echo "$$log"; grep -E '^(atten[12]_2f_db|step[12]_residue_pct|sigma_ohm|error_pct|band_error_pct) =' $$log; \
	done

# Thermal noise of the kit's rppd and rhigh in .noise against 4kTR.
resistor-noise:
	@signoff sim --out build/resistor_noise benches/records.toml resistor_noise --corner tt,slow_cold,fast_hot \
	  > build/resistor_noise.log 2>&1 || true
	@cat build/resistor_noise.log
	@[ $$(grep -c '^resistor_noise .* rhigh_noise_ratio=[-0-9]' build/resistor_noise.log) -eq 3 ] || \
	  { echo "resistor-noise: a corner printed no ratio"; exit 1; }

# Loop-gain and settling plots for the datasheet. The loop runs cover the two
# locked loads only. Every corner and load must print its figures before the
# plots are drawn.
curves: $(PYTHON) extract
	@mkdir -p build/curves
	@signoff sim -j 2 --out build/curves/ota signoff/bamir.toml ota \
	  --corner tt,slow_cold,fast_hot --at cload=1p,20p > build/curves/ota.log 2>&1 || true
	@signoff sim -j 2 --out build/curves/settle signoff/bamir.toml settle \
	  --corner tt,slow_cold,fast_hot > build/curves/settle.log 2>&1 || true
	@cat build/curves/ota.log build/curves/settle.log
	@[ $$(grep -c '^ota .* pm_diff_deg=[-0-9].* pm_cm_deg=[-0-9]' build/curves/ota.log) -eq 6 ] || \
	  { echo "curves: a corner or load printed no loop margin"; exit 1; }
	@[ $$(grep -c '^settle .* error_pct=[-0-9]' build/curves/settle.log) -eq 3 ] || \
	  { echo "curves: a corner printed no settling error"; exit 1; }
	$(PYTHON) -m bamir.curves build/curves doc

# Filter outputs and supply current through a wake-up and both polarities.
wake-plot: $(PYTHON) extract
	@mkdir -p build/wake_plot
	signoff sim --out build/wake_plot/energy signoff/bamir.toml energy --corner tt | tee build/wake_plot/energy.log
	$(PYTHON) -m bamir.wake_plot build/wake_plot doc

# Readings at 10 and 30 ohm, each after its own wake-up, with the calibration
# of continuous operation held.
wake-readout: extract
	@mkdir -p build
	BAMIR_WORKERS=2 signoff sim -j 3 --out build/wake_readout benches/modes.toml wake_readout \
	  --corner tt,slow_cold,fast_hot | tee build/wake_readout.log
	@[ $$(grep -c '^wake_readout .* error_pct=[-0-9]' build/wake_readout.log) -eq 3 ] || \
	  { echo "wake-readout: a corner printed no error"; exit 1; }

# en rising and falling at 3.0 and 3.6 V, en low through both supply ramps,
# pol swapped while asleep and en dropped during an excitation. Every run
# must print its figure.
mode-changes: extract
	@mkdir -p build/modes; failed=""; \
	for check in mode_enable:vdd=3.0,3.6:sleep_current_na mode_ramp:ramp=1e-6,1e-3:sleep_current_na \
	             mode_sequence:case=1,2:error_pct; do \
	  bench=$${check%%:*}; rest=$${check#*:}; at=$${rest%%:*}; figure=$${rest#*:}; \
	  signoff sim -j 6 --out build/modes/$$bench benches/modes.toml $$bench \
	    --corner tt,slow_cold,fast_hot --at $$at > build/modes/$$bench.log 2>&1; \
	  cat build/modes/$$bench.log; \
	  printed=$$(grep "^$$bench " build/modes/$$bench.log | grep -c " $$figure=[-0-9]"); \
	  [ $$printed -eq 6 ] || { echo "mode-changes: $$bench printed $$figure in $$printed of 6 runs"; failed="$$failed $$bench"; }; \
	done; \
	[ -z "$$failed" ] || { echo "mode-changes: failed:$$failed"; exit 1; }

# Readout error and filter offsets over fixed-seed mismatch samples at
# slow_cold and fast_hot, and the error histogram for the datasheet. Some
# samples may miss error_mismatch, so signoff's exit status is dropped in the
# pipe to tee, and bamir.mismatch fails instead unless every sample printed
# its figures.
MISMATCH_SAMPLES ?= 25
MISMATCH_JOBS    ?= 2
MISMATCH_WORKERS ?= 4

mismatch-record: $(PYTHON) extract
	@mkdir -p build
	BAMIR_WORKERS=$(MISMATCH_WORKERS) signoff sim -j $(MISMATCH_JOBS) --out build/mismatch_record \
	  signoff/bamir.toml readout --corner slow_cold,fast_hot --samples $(MISMATCH_SAMPLES) \
	  2>&1 | tee build/mismatch_record.log
	$(PYTHON) -m bamir.mismatch build/mismatch_record doc/mismatch_error.png --samples $(MISMATCH_SAMPLES)

# Shares of each channel's reading-weighted output noise by device group, and
# the converters' mixed-down share, at each corner. The breakdown is of the
# schematic, because the groups match schematic instance names and the
# extracted core carries Magic's. A corner prints its totals only when its
# device spectra sum to the output noise and the total agrees with the model.
# signoff's exit status is dropped so that every corner's log is shown, and
# the target fails instead unless all three printed their totals.
noise-breakdown: $(PYTHON)
	@mkdir -p build
	@BAMIR_WORKERS=2 signoff sim -j 1 --schematic --out build/noise_breakdown benches/records.toml noise_breakdown \
	  --corner tt,slow_cold,fast_hot > build/noise_breakdown.log 2>&1 || true
	@echo "noise breakdown of the schematic"
	@for corner in $(CORNERS); do \
	  log=build/noise_breakdown/spec/noise_breakdown/$$corner/command.log; \
	  if [ -f $$log ]; then cat $$log; else echo "noise-breakdown: $$corner left no log"; fi; echo; \
	done
	@cat build/noise_breakdown.log
	@[ $$(cat build/noise_breakdown/spec/noise_breakdown/*/command.log | grep -c '^breakdown2_uv = [0-9]') -eq 3 ] || \
	  { echo "noise-breakdown: a corner printed no breakdown"; exit 1; }

# ---------------------------------------------------------------- layout
# Every script in layout/ named after a cell draws that cell.
DRAWN   := $(sort $(basename $(notdir $(wildcard layout/bamir_*.py))))
# The kit's PCell library writes a module to the temporary folder under a
# fixed name and deletes it once loaded, so KLayout runs started together, as
# the fault builds of configurations side by side are, can lose it to each
# other. Each tree's runs get a temporary folder of their own.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@mkdir -p build/tmp
	@for cell in $(DRAWN); do echo "draw $$cell"; $(KLAYOUT) -r layout/$$cell.py || exit 1; done
	klayout -zz -r layout/plot.py

# Magic writes each finger as a device of its own, which made a whole-circuit
# transient 2.7 times slower, so the netlists that the testbenches simulate
# have their parallel fingers merged. signoff extract hands back the
# configured netlist once one is set, so Magic's is taken through a copy of
# each cell's configuration without it.
extract: layout
	@mkdir -p build/extracted
	@for cell in $(DRAWN); do \
	  sed '/^extracted/d' signoff/$$cell.toml > build/extracted/magic_$$cell.toml && \
	  signoff extract build/extracted/magic_$$cell.toml $$cell && \
	  python3 -m bamir.fingers build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

clean:
	rm -rf build
