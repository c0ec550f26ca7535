PYTHON := .venv/bin/python
# The tool runs as a module from the working folder, not through the venv's script. The editable
# install points that script at the tree it was installed from, so a copy of the project (signoff's
# faults) would otherwise build with the original code.
ORISHIFT := $(PYTHON) -m orishift
KITS := sky130 sg13g2
CELLS_SKY130 := bitcell lcdrv row16 addrconv predecoder replica enconv rowdec rowdec_rc column colperiph rf16x16
PYTHON_FOR_VENV ?=  # interpreter for the venv (default: the first of python3.12, python3.11, python3 that fits)

.PHONY: all venv fit size netlist schematics views accuracy-doc layout nwell implants pex signoff signoff-sg13g2 yield test clean

all: fit size netlist layout nwell implants pex signoff

venv: .venv/.installed

# A venv of an unfit Python, left by an earlier failed attempt, is built again from scratch, because
# venv over it keeps the old interpreter. A venv that fits is kept as it is.
.venv/.installed: requirements.txt pyproject.toml
	@if ! PYTHON_FOR_VENV=.venv/bin/python sh scripts/find_python.sh >/dev/null 2>&1; then \
		python=$$(PYTHON_FOR_VENV="$(PYTHON_FOR_VENV)" sh scripts/find_python.sh) || exit 1; \
		echo "$$python -m venv --clear .venv"; \
		"$$python" -m venv --clear .venv || exit 1; \
	fi
	.venv/bin/pip install -q -r requirements.txt
	.venv/bin/pip install -q --no-deps -e .
	touch $@

# FITS
fit: venv
	for kit in $(KITS); do $(ORISHIFT) fit --kit $$kit --out build/fits/$$kit.json || exit 1; done

# SIZING
# Each kit's search runs on one core, so the kits are independent targets for make -j.
size: $(KITS:%=size-%)

size-%: venv
	$(ORISHIFT) size --kit $* --out build/sizing/$*.json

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

# The VDDL and VDDH n-wells must stay apart; our own check, run on every build.
nwell: venv
	$(PYTHON) checks/nwell_split.py build/gds/rowdec.gds
	$(PYTHON) checks/nwell_split.py build/gds/rf16x16.gds

# Each implant's own enclosure of diffusion and tap, which the kit's KLayout decks do not measure implant by implant
implants: venv
	$(PYTHON) checks/implant_enclosure.py $(CELLS_SKY130:%=build/gds/%.gds)

# The extractions of the decoder and the array with their parallel fingers merged, which signoff
# simulates in place of Magic's.
pex: venv
	signoff extract signoff/rowdec_sky130.toml rowdec rf16x16 -D merged= -D merged_array=
	$(ORISHIFT) merge-fingers build/extracted/rowdec.spice build/pex/rowdec.spice
	$(ORISHIFT) merge-fingers build/extracted/rf16x16.spice build/pex/rf16x16.spice

# SIGN-OFF
signoff:
	signoff run signoff/rowdec_sky130.toml

signoff-sg13g2:
	signoff run signoff/rowdec_sg13g2.toml

# MISMATCH YIELD
# Outside CI: the convert walk at ss_cold and ss_hot with VDDL 10 % low, 1,000 samples each on the
# extracted decoder (about 2.5 CPU hours), and the three draws that failed the decoder sized with a fixed
# setup factor. Every failing sample is listed; the target fails if there is one.
YIELD := build/yield
YIELD_SEED := 1
YIELD_SAMPLES := 1000
YIELD_CORES ?= 2

yield: venv
	rm -rf $(YIELD) && mkdir -p $(YIELD)
	-signoff sim signoff/rowdec_sky130.toml convert --corner ss_cold,ss_hot --at vddl=0.81 --samples $(YIELD_SAMPLES) \
		--seed $(YIELD_SEED) -j $(YIELD_CORES) --out $(YIELD)/walk > $(YIELD)/walk.txt
	-signoff sim tests/cases/mismatch/pinned.toml convert_pinned -j $(YIELD_CORES) --out $(YIELD)/pinned > $(YIELD)/pinned.txt
	status=0; \
	sh scripts/mismatch_failures.sh $(YIELD)/walk/spec/values.csv conversion_mismatch $$((2 * $(YIELD_SAMPLES))) || status=1; \
	sh scripts/mismatch_failures.sh $(YIELD)/pinned/spec/values.csv convert_pinned_seeds 3 || status=1; \
	exit $$status

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
