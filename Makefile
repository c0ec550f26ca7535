PYTHON := .venv/bin/python
ORISHIFT := .venv/bin/orishift
KITS := sky130 sg13g2
CELLS_SKY130 := bitcell lcdrv row16

.PHONY: all venv fit size netlist schematics views accuracy-doc layout signoff signoff-sg13g2 test clean

all: fit size netlist layout signoff

venv: .venv/.installed

.venv/.installed: requirements.txt pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	.venv/bin/pip install -q --no-deps -e .
	touch $@

# FITS
fit: venv
	for kit in $(KITS); do $(ORISHIFT) fit --kit $$kit --out build/fits/$$kit.json || exit 1; done

# SIZING
size: venv
	for kit in $(KITS); do $(ORISHIFT) size --kit $$kit --out build/sizing/$$kit.json || exit 1; done

# NETLISTS
netlist: venv
	for kit in $(KITS); do $(ORISHIFT) netlist --kit $$kit --out build/netlist/$$kit || exit 1; done

# The committed netlists from the committed sizing; signoff's replica fault rebuilds them in its copy.
schematics: venv
	for kit in $(KITS); do $(ORISHIFT) netlist --kit $$kit || exit 1; done

# Refresh the committed fits, their plots, the sizing and the netlists.
views: venv
	for kit in $(KITS); do $(ORISHIFT) fit --kit $$kit --plots doc/fits || exit 1; done
	for kit in $(KITS); do $(ORISHIFT) size --kit $$kit --verify 1 || exit 1; done
	$(MAKE) schematics

# doc/accuracy.md from the accuracy bench of both sign-off runs
accuracy-doc: venv
	$(ORISHIFT) accuracy-doc

# LAYOUTS
layout: venv
	for cell in $(CELLS_SKY130); do $(PYTHON) -m layout.sky130.$$cell || exit 1; done

# SIGN-OFF
signoff:
	signoff run signoff/rowdec_sky130.toml

signoff-sg13g2:
	signoff run signoff/rowdec_sg13g2.toml

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
