# CALM: build every layout and netlist from source, then sign off.

PYTHON := .venv/bin/python
CONFIG := signoff/fgtrim.toml
BLOCKS := fgcell programmer fgtrim

.PHONY: all test views checks signoff numerics datasheet pytest clean

all: checks signoff numerics datasheet

test: pytest checks signoff numerics

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: .venv/installed
	for block in $(BLOCKS); do $(PYTHON) -m blocks.$$block || exit 1; done

# The project's own layout checks: declared floating nets and guard rings
checks: views
	$(PYTHON) -m calm.checks.floating rules/floating.toml
	$(PYTHON) -m calm.checks.guard $(BLOCKS:%=build/gds/%.gds)

pytest: views
	$(PYTHON) -m pytest -q

# signoff exits 0 on PASS and OPEN, so the verdict line is checked as well.
signoff: views
	signoff run $(CONFIG) -v | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
	$(PYTHON) -m calm.checks.design $(CONFIG) build/signoff/fgtrim signoff/pending

# Halving the largest step and changing the integrator at tt must leave the programming figures
numerics: signoff
	$(PYTHON) -m calm.checks.numerics $(CONFIG) signoff/pending

datasheet: signoff
	$(PYTHON) -m calm.datasheet $(CONFIG) build/signoff/fgtrim/spec/values.csv doc/fgtrim.md

clean:
	rm -rf build
