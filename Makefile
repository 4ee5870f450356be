# ===========================================================================
# Makefile : set-up, tests, main lock run and recorded sweeps
# ===========================================================================
SHELL     := /bin/bash
VENV      := build/venv
PY        := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT        := tt_027C_1v80
LOCKDIR   := build/signoff/sololock.sim.pll_lock/spec/pll_lock/$(TT)_start_phase_-0.45

.PHONY: setup test unit signoff lock layout clean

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
# layout of the detector and pump: build/gds/sololock_pdcp.gds and its PNG
# ---------------------------------------------------------------------------
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	$(PYTHON_EXE) layout/pdcp.py

clean:
	rm -rf build
