# ==============================================================================
# Makefile : builds, tests and signs off atilay
# ==============================================================================

PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := signoff/primitives.toml signoff/lna.toml

.PHONY: all setup kit layout cells netlists schematic analysis design-point device-data figures decoupling characterise own-extract coupling extracted-check current-density test signoff pending tree clean

all: analysis current-density signoff coupling extracted-check

# Tools that come with the machine are checked; Debian packages and the
# Python packages are installed where missing.
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@for tool in magic netgen ngspice klayout signoff; do \
		command -v $$tool > /dev/null || { echo "$$tool is not on PATH"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A"; exit 1; }
	@missing=""; \
	command -v tclsh > /dev/null || missing="$$missing tcl"; \
	command -v rsync > /dev/null || missing="$$missing rsync"; \
	python3 -c 'import venv, ensurepip' 2> /dev/null || missing="$$missing python3-venv"; \
	if [ -n "$$missing" ]; then \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi
	mkdir -p build
	python3 -m venv build/venv
	build/venv/bin/python -m pip install -q -r requirements.txt
	touch $@

# Set-up checks the kit once, but PDK_ROOT can change after it, so every
# target that reads the kit checks it again first.
kit:
	@test -d $(PDK_ROOT)/sky130A || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A"; exit 1; }

layout: kit setup cells

# The cells alone, without the set-up, for the layout faults' builds. The
# build script exits 1 with the cause at the end of its log. Magic reports a
# script that it cannot parse, then reads commands from stdin and exits 0 at
# their end, so stdin is closed and the "built lna:" line is required.
cells: kit
	mkdir -p build
	$(MAGIC) layout/build.tcl < /dev/null > build/layout.log 2>&1 && grep -q "^built lna:" build/layout.log \
		|| { cat build/layout.log; exit 1; }
	$(MAGIC) layout/lna_gds.tcl < /dev/null >> build/layout.log 2>&1 \
		&& grep -q "^written: build/gds/lna.gds" build/layout.log || { cat build/layout.log; exit 1; }
	@grep "^built" build/layout.log

PYTHON := PYTHONDONTWRITEBYTECODE=1 build/venv/bin/python

# Schematic netlists in build/xschem, by xschem in batch mode (analysis/netlist.py).
SCHEMATICS := lna tb_op tb_ac tb_noise tb_startup tb_kick tb_spec_ac tb_spec_noise

netlists: kit layout
	rm -rf build/xschem
	$(PYTHON) -m analysis.netlist build/xschem $(SCHEMATICS:%=xschem/%.sch)

# The committed schematic, symbols and testbenches, from the design point.
schematic: kit setup
	$(PYTHON) -m analysis.schematic xschem

# Hand analysis figures, the device data of the CI cut and the design point
# against ngspice at every corner, in build/analysis.
analysis: kit setup
	$(PYTHON) -m analysis study build/analysis
	$(PYTHON) -m analysis sweep build/analysis
	$(PYTHON) -m analysis check build/analysis

# The committed design point and bench network; make test holds both.
design-point: kit setup
	$(PYTHON) -m analysis design

# Device data at every corner, width, length and density; CI does not run this.
device-data: kit setup
	$(PYTHON) -m analysis sweep build/device_data --full

# The committed plots and tables of doc/hand_analysis.rst; CI does not run this.
figures: kit setup netlists
	$(PYTHON) -m analysis plots doc/figures
	$(PYTHON) -m analysis tables doc/tables
	$(PYTHON) -m analysis.netlist --svg doc/figures/lna_schematic.svg xschem/lna.sch

# Isolation and gain against the VCAS decoupling, into doc/tables; CI does
# not run this.
decoupling: kit netlists
	$(PYTHON) -m analysis.decoupling build/decoupling

# The start-up and kick benches in their full form at every corner, with the
# kick at two more burst levels, in build/characterise; CI does not run this.
characterise: kit netlists
	$(PYTHON) -m analysis.characterise build/characterise

# The model check on the benches with the extracted LNA in place of the
# schematic's, at every corner, in build/bench_check/extracted; CI does not
# run this.
# The project's own flat extraction of the LNA, for faults whose layout no
# longer matches the schematic.
own-extract: kit
	$(MAGIC) layout/extract_lna.tcl < /dev/null > build/extract_lna.log 2>&1 \
		&& grep -q "^written:" build/extract_lna.log || { cat build/extract_lna.log; exit 1; }

# The LNA's own checks on signoff's extraction of the built layout, after
# make layout netlists: the coupling from IN to OUT within 2 fF, and the
# model check at every corner against the hand model re-solved with the
# layout's wiring.
coupling: kit setup
	signoff extract signoff/lna.toml lna
	$(PYTHON) -m analysis.coupling build/extracted/lna.spice --cell lna

extracted-check: kit setup
	signoff extract signoff/lna.toml lna
	$(PYTHON) -m analysis.bench_check build/bench_check/extracted \
		--extracted build/extracted/lna.spice

# DC current density of the LNA's cells against the kit's limits at 125 C,
# with each port's largest current over the corners from the design point.
current-density: kit setup layout
	$(PYTHON) -m analysis.cell_currents build/current_density/currents.txt
	$(PYTHON) -m analysis.current_density build/current_density/currents.txt build/report \
		build/current_density/report.txt

test: kit layout netlists
	PDK_ROOT=$(PDK_ROOT) tclsh tests/tcl/all.tcl

# Each configuration runs whole; an OPEN verdict exits 0, a FAIL does not.
signoff: kit layout netlists
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

# Files outside build/ that git does not track or that differ from the commit.
# CI compares this list before and after its run, so that nothing is written
# outside build/.
tree:
	@list=$$(git status --porcelain --ignored) && printf '%s' "$$list" | sed '/^!! build\/$$/d'

clean:
	rm -rf build
