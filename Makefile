PYTHON := .venv/bin/python
ORISHIFT := .venv/bin/orishift
KITS := sky130 sg13g2
CELLS_SKY130 := bitcell lcdrv row16

.PHONY: all venv fit netlist views layout signoff test clean

all: fit netlist layout signoff

venv: .venv/.installed

.venv/.installed: requirements.txt pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	.venv/bin/pip install -q --no-deps -e .
	touch $@

# FITS
fit: venv
	for kit in $(KITS); do $(ORISHIFT) fit --kit $$kit --out build/fits/$$kit.json || exit 1; done

# NETLISTS
netlist: venv
	for kit in $(KITS); do $(ORISHIFT) netlist --kit $$kit --out build/netlist/$$kit || exit 1; done

# Refresh the committed fits, their plots and the netlists.
views: venv
	for kit in $(KITS); do $(ORISHIFT) fit --kit $$kit --plots doc/fits || exit 1; done
	for kit in $(KITS); do $(ORISHIFT) netlist --kit $$kit || exit 1; done

# LAYOUTS
layout: venv
	for cell in $(CELLS_SKY130); do $(PYTHON) -m layout.sky130.$$cell || exit 1; done

# SIGN-OFF
signoff:
	signoff run signoff/rowdec_sky130.toml

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
