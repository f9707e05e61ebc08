# glarcwire lane

PYTHON ?= python3
VENV := .venv
LANE := build/lane/tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all lane test tests signoff venv clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/ready

# lane bench at the typical corner, with its eye plot
lane: venv
	python benches/lane.py --corner tt --folder $(LANE)
	python benches/eye_plot.py $(LANE)/eye.npz doc/plots/eye_tt.png

# measurement tests, then the whole sign-off
test: tests signoff

tests: venv
	python -m pytest -q tests

signoff: venv
	@status=0; signoff run signoff/lane.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
