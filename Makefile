# Imzed main job and tests

PYTHON ?= python3
KIT ?= sky130hd
CORNER ?= tt

.PHONY: install test audit

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

test: install
	$(PYTHON) -m pytest -v

audit: install
	$(PYTHON) -m imzed characterise --kit $(KIT) --corner $(CORNER)
	$(PYTHON) -m imzed check --kit $(KIT) --corner $(CORNER)
	signoff run signoff/$(KIT).toml
	$(PYTHON) -m imzed.pending --check --left-out build/reports/left_out.$(KIT).txt
