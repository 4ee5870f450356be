# ===========================================================================
# Makefile : set-up, tests, main lock run, flow and recorded sweeps
# ===========================================================================
SHELL     := /bin/bash
VENV      := build/venv
PY        := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT        := tt_027C_1v80
LOCKDIR   := build/signoff/sololock.sim.pll_lock/spec/pll_lock/$(TT)_start_phase_-0.45

.PHONY: setup test unit signoff lock lockdet layout flow records toggle events sign steps starts acquire trajectory \
        crossings mismatch handover pullin model-toggle jitter-transfer phase-step plots acq-plots clean

# ---------------------------------------------------------------------------
# set-up
# ---------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# tests: measurement code, then sign-off of every configuration
# ---------------------------------------------------------------------------
test: setup unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

unit: setup
	$(PY) -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	  echo "---- signoff run $$config ----"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# main job: typical lock from enable, start -0.45 of a cycle
# ---------------------------------------------------------------------------
lock: setup
	signoff sim signoff/sololock.toml pll_lock --corner $(TT) --at start_phase=-0.45
	$(PY) -m sololock.plot_lock $(LOCKDIR) doc/lock_typical.png

# ---------------------------------------------------------------------------
# lock detector: bench around the loop model and reset test, in Icarus
# ---------------------------------------------------------------------------
lockdet:
	signoff sim signoff/sololock.toml lockdet_bench --corner $(TT) --out build/lockdet

# ---------------------------------------------------------------------------
# layout of the detector and pump: build/gds/sololock_pdcp.gds and its PNG
# ---------------------------------------------------------------------------
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	$(PYTHON_EXE) layout/pdcp.py

# ---------------------------------------------------------------------------
# lock detector through the kit's ORFS flow: routed, timed at slow and fast
# ---------------------------------------------------------------------------
flow:
	bash flow/run.sh build/flow

# ---------------------------------------------------------------------------
# recorded runs, too long for CI: each appends what signoff sim printed,
# failures too, to runs/NAME.txt with the commit and the command. A run's
# lines are gathered first and appended whole, so parallel runs do not
# interleave; +changes marks edits outside runs/ when the run started.
# ---------------------------------------------------------------------------
RECORD = record() { \
	  log=$$1; shift; lines=$$(mktemp); \
	  { echo "==== $$(date -u +%Y-%m-%dT%H:%MZ) commit $$(git rev-parse --short HEAD)$$(git update-index -q --refresh; git diff --quiet HEAD -- . ':(exclude)runs' || echo '+changes')"; \
	    echo "$$ $$*"; "$$@" 2>&1; echo "exit status $$?"; } > $$lines; \
	  cat $$lines >> $$log; rm -f $$lines; }
# at most JOBS runs at once; wait for a free one before starting the next
JOBS      := 3
SLOT      = while [ $$(jobs -r | wc -l) -ge $(JOBS) ]; do sleep 5; done
XS        := ss_n40C_1v62
XF        := ff_085C_1v98
CROSSINGS := "--corner $(XS) --at temp=85" "--corner $(XF) --at temp=-40" "--corner $(XF) --at vdd=1.62" \
             "--corner tt_027C_1v80_rc_high" "--corner tt_027C_1v80_rc_low"
BLOCK_BENCHES := cp_match pd_char pdcp_zero fol_dc vco_start vco_tune vco_step lf_values qual_check
# first error asked after the en toggle (ps); record number and name of the other events
RELOCK_PS := -490 -470 -400 -300 -200 -100 -50 0 50 100 200 300 400 450 470 490
EVENTS    := 2:late 3:runt 4:stop
# first error asked after the reference phase step (ps)
STEP_PS   := -490 -470 470 490 -450 450 -497 497
# detector input duty a and b: each input at 49 and 51% with the other at 50%
SIGN_DUTY := 0.49:0.50 0.51:0.50 0.50:0.49 0.50:0.51

# starts near half a cycle at the slow corner, placed at the first compared edge
START_PHASES := -0.47 -0.49

records: toggle events sign steps starts

toggle: setup layout
	@$(RECORD); for ps in $(RELOCK_PS); do $(SLOT); \
	  record runs/records_toggle.txt signoff sim signoff/sololock.toml pll_record --corner $(TT) \
	    --at record=1 --at relock_ps=$$ps --out build/records/toggle_$$ps & done; wait

events: setup layout
	@$(RECORD); for r in $(EVENTS); do $(SLOT); \
	  record runs/records_$${r#*:}.txt signoff sim signoff/sololock.toml pll_record --corner $(TT) \
	    --at record=$${r%%:*} --out build/records/$${r#*:} & done; wait

# each a whole-PLL run of about 1.1 us: two at once
steps: JOBS := 2
steps: setup layout
	@$(RECORD); for ps in $(STEP_PS); do $(SLOT); \
	  record runs/records_step.txt signoff sim signoff/sololock.toml pll_record --corner $(TT) \
	    --at record=5 --at relock_ps=$$ps --out build/records/step_$$ps & done; wait

starts: setup layout
	@$(RECORD); for phase in $(START_PHASES); do $(SLOT); \
	  record runs/records_start.txt signoff sim signoff/sololock.toml pll_lock --corner $(XS) \
	    --at start_phase=$$phase --out build/records/start_$$phase & done; wait

# the whole acquisition on transistors at typical, the logic in Icarus
# inside ngspice: 10-30 us of the whole PLL, about an hour of wall time a
# microsecond. ACQ_STOP_US=n stops it at n us (a part-run, recorded as such)
ACQ_STOP_US :=
acquire: setup layout
	@$(RECORD); record runs/acquire.txt signoff sim signoff/sololock.toml acq_transistor --corner $(TT) \
	  $(if $(ACQ_STOP_US),--at acq_stop_us=$(ACQ_STOP_US)) --out build/records/acquire

sign: setup layout
	@$(RECORD); for duty in $(SIGN_DUTY); do $(SLOT); \
	  record runs/records_sign.txt signoff sim signoff/sololock.toml pdcp_sign --corner $(TT) \
	    --at duty_a=$${duty%%:*} --at duty_b=$${duty#*:} --out build/records/sign_a$${duty%%:*}_b$${duty#*:} & done; wait

crossings: setup layout
	@$(RECORD); mkdir -p runs/crossings; for case in $(CROSSINGS); do $(SLOT); \
	  name=$$(echo $$case | sed 's/--corner //; s/ --at /_/; s/=//'); \
	  ( for bench in $(BLOCK_BENCHES); do \
	      record runs/crossings/$$name.txt signoff sim runs/crossings.toml $$bench $$case --samples 0 \
	        --out build/crossings/$$name/$$bench; done ) & done; wait

mismatch: setup layout
	@$(RECORD); record runs/mismatch.txt signoff sim runs/mismatch.toml pll_lock --corner $(TT) \
	  --samples 8 -j 5 --at start_phase=-0.45 --out build/mismatch

# the pull-in and hand-over rows alone at the three corners, as CI runs
# them: three runs a corner, each a tuning and one whole-PLL lock run
HANDOVER_CORNERS := $(TT) $(XS) $(XF)
handover: setup layout
	@$(RECORD); for corner in $(HANDOVER_CORNERS); do $(SLOT); \
	  record runs/handover.txt signoff sim signoff/sololock.toml pll_pullin pll_handover --corner $$corner \
	    --out build/records/handover_$$corner & done; wait

# the phase loop's pull-in beyond the rows' 1%, both signs, at typical
PULLIN_PCT := 1.5 2 2.5 3
pullin: setup layout
	@$(RECORD); for pct in $(PULLIN_PCT); do $(SLOT); \
	  record runs/pullin.txt signoff sim signoff/sololock.toml pll_pullin --corner $(TT) \
	    --at pullin_pct=$$pct --out build/records/pullin_$$pct & done; wait

# ---------------------------------------------------------------------------
# model against transistors over the first 100 ns from both starts at
# typical: doc/trajectory_typical.png, its figures in runs/trajectory.txt
# ---------------------------------------------------------------------------
TRAJ := build/trajectory

trajectory: setup layout
	signoff sim signoff/sololock.toml model_lock --corner $(TT) --out $(TRAJ)/model
	signoff sim signoff/sololock.toml pll_lock --corner $(TT) --at start_phase=-0.45 --out $(TRAJ)/pll_m045
	signoff sim signoff/sololock.toml pll_lock --corner $(TT) --at start_phase=0.45 --out $(TRAJ)/pll_p045
	$(PY) -m sololock.plot_trajectory doc/trajectory_typical.png \
	  -0.45 $(TRAJ)/model/spec/model_lock/$(TT)_start_phase_-0.45 $(TRAJ)/pll_m045/spec/pll_lock/$(TT)_start_phase_-0.45 \
	  0.45 $(TRAJ)/model/spec/model_lock/$(TT)_start_phase_0.45 $(TRAJ)/pll_p045/spec/pll_lock/$(TT)_start_phase_0.45
	{ echo "==== $$(date -u +%Y-%m-%dT%H:%MZ) commit $$(git rev-parse --short HEAD)"; cat doc/trajectory_typical.txt; } >> runs/trajectory.txt
	rm -f doc/trajectory_typical.txt

# ---------------------------------------------------------------------------
# loop model records at typical: en-toggle relocks beside the transistors',
# jitter transfer and a long phase-step record; block runs made by each
# ---------------------------------------------------------------------------
# signoff sim prints the first figures of a command bench; the record adds
# every figure from the bench's own log
FIGURES   = figures() { grep -h '^[a-z_0-9]* = ' $$1/spec/*/*/command.log; }

model-toggle: setup layout
	@$(RECORD); $(FIGURES); for ps in $(RELOCK_PS); do $(SLOT); \
	  out=build/records/model_toggle_$$ps; \
	  record runs/model_toggle.txt eval "signoff sim signoff/sololock.toml model_toggle --corner $(TT) \
	    --at relock_ps=$$ps --out $$out && figures $$out" & done; wait

jitter-transfer: setup layout
	@$(RECORD); $(FIGURES); out=build/records/model_jitter; \
	  record runs/model_jitter.txt eval "signoff sim signoff/sololock.toml model_jitter --corner $(TT) \
	    --out $$out && figures $$out"

phase-step: setup layout
	@$(RECORD); $(FIGURES); out=build/records/model_steps; \
	  record runs/model_steps.txt eval "signoff sim signoff/sololock.toml model_steps --corner $(TT) \
	    --out $$out && figures $$out"

# datasheet plots: tuning curves run here, the rest from the model records'
# folders under build/records (make model-toggle jitter-transfer phase-step)
plots: setup
	@for corner in $(TT) $(XS) $(XF); do $(SLOT); \
	  signoff sim signoff/sololock.toml vco_tune --corner $$corner --out build/plots/vco_tune_$$corner \
	    > /dev/null & done; wait
	$(PY) -m sololock.plot_datasheet build doc

# the acquisition mode's plots at typical: the search on the model
# (doc/acquisition_model.png, the acquisition bench's traced case) and the
# hand-over on transistors (doc/handover_typical.png, the reference 0.5%
# above the DAC code's frequency)
ACQPLOTS := build/plots/acq
acq-plots: setup layout
	signoff sim signoff/sololock.toml acq_bench --corner $(TT) --out $(ACQPLOTS)/model > /dev/null
	$(PY) -m sololock.plot_acq $(ACQPLOTS)/model/spec/acq_bench/$(TT) doc/acquisition_model.png
	signoff sim signoff/sololock.toml pll_handover --corner $(TT) --at handover_sign=1 --out $(ACQPLOTS)/handover > /dev/null
	$(PY) -m sololock.plot_lock $$(ls -d $(ACQPLOTS)/handover/spec/pll_handover/$(TT)_handover_sign_*) doc/handover_typical.png

clean:
	rm -rf build
