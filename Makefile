# ==============================================================================
# Makefile : builds, tests and signs off atilay
# ==============================================================================

PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := signoff/primitives.toml signoff/lna.toml

.PHONY: all layout test signoff pending clean

all: signoff

layout:
	mkdir -p build
	$(MAGIC) layout/build.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep "^built:" build/layout.log

test: layout
	tclsh tests/tcl/all.tcl

# Each configuration runs whole; an OPEN verdict exits 0, a FAIL does not.
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
