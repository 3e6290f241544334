PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= typical

.PHONY: setup cosim test signoff pending bench plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

cosim: build/cosim/ostrel_cosim.so

build/cosim/ostrel_cosim.so: $(wildcard rtl/*.sv) rtl/ostrel_cosim.v rtl/files.f scripts/build_cosim.sh
	bash scripts/build_cosim.sh build/cosim

test: setup cosim
	$(PY) -m pytest -q tests

signoff: setup cosim
	signoff run -j $$(nproc) signoff/ostrel.toml

pending:
	@cat signoff/pending

# one bench at one corner while designing, for example: make bench BENCH=dco CORNER=slow
bench: setup cosim
	signoff sim signoff/ostrel.toml $(BENCH) --corner $(CORNER)

# plots from the runs of a sign-off, for example
# make plots DCO_CSV="build/signoff/ostrel/spec/dco/typical_temp_*/dco_tuning.csv" LOCK_CSV=... STEP_PS=8.0
plots: setup
	$(PY) scripts/plot_dco.py $(DCO_CSV)
	$(PY) scripts/plot_lock.py $(LOCK_CSV) --step-ps $(STEP_PS)

clean:
	rm -rf build sim_build
