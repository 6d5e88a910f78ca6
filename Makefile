# ------------------------------------------------------------------------
# Makefile    cells, extraction, Liberty, block and sign-off
# ------------------------------------------------------------------------

SHELL   := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG  := signoff/mosretainlatch.toml
CELLS   := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl))))
GDS     := $(CELLS:%=build/gds/%.gds)
DRAWING := magic/mrl.tcl magic/run.tcl magic/implants.py template/mrl.tcl
# Magic runs one cell a core; each run writes only its own cell's files.
MAKEFLAGS += -j$(shell nproc)
TIMED = t0=$$(date +%s); trap 'echo "step $@: $$(( $$(date +%s) - t0 )) s"' EXIT;

.PHONY: all setup cells extract lib block picture signoff test unit views study clean

all: signoff

# -- Build -------------------------------------------------------------------

setup:
	@$(TIMED) bash .ci/tools

cells: $(GDS) | setup
	@echo "step cells: built $(words $(CELLS)) cells: $(CELLS)"

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.tcl $(DRAWING) | setup
	@$(TIMED) mkdir -p build/log && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) magic/run.tcl $* > build/log/$*.magic.log 2>&1 \
	  || { tail -n 20 build/log/$*.magic.log; exit 1; }

extract: cells
	@$(TIMED) signoff extract $(CONFIG) $(CELLS)

# Liberty at tt and ss
lib: cells
	@$(TIMED) tclsh char/liberty.tcl

# Demo block, then its sleep-net drivers
block: cells lib
	@$(TIMED) mkdir -p build/log && block/flow.sh > build/log/block.log 2>&1 \
	  || { grep -E 'ERROR|Error' build/log/block.log | head -n 20; echo "see build/log/block.log"; exit 1; }; \
	  MRL_ODB=build/block/6_final.odb openroad -no_init -no_splash -exit block/sleep_drivers.tcl \
	    > build/log/sleep_drivers.log 2>&1; status=$$?; grep '^sleep_drivers:' build/log/sleep_drivers.log; \
	  exit $$status

# -- Checks ------------------------------------------------------------------

signoff: cells extract lib block
	@$(TIMED) signoff run $(CONFIG)

unit: | setup
	@$(TIMED) tclsh tests/all.tcl

test: unit cells extract lib block
	@$(TIMED) status=0; signoff run $(CONFIG) || status=$$?; \
	  echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status

# -- Developer's steps -------------------------------------------------------

# The latch study shares one run folder, build/study/latch/CORNER, so its cells run one at a time.
study: extract
	@$(TIMED) for cell in mrl_latref_1 mrl_latst_1 mrl_latvbst_1 mrl_rlatvbst_1; do \
	  echo "study latch $$cell"; tclsh study/run.tcl latch $$cell || exit 1; done; \
	  tclsh study/run.tcl vbst mrl_latvbst_1 && tclsh study/run.tcl ret mrl_rlatvbst_1 && \
	  tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1

picture:
	@$(TIMED) test -f build/block/6_final.gds || { echo "no build/block/6_final.gds: run make block"; exit 1; }; \
	  klayout -zz -r block/picture.py -rd gds=build/block/6_final.gds \
	    -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd out=doc/mrl_demo.png

views: cells
	@$(TIMED) mkdir -p lef && cp build/lef/*.lef lef/ && echo "lef/: $$(ls lef | tr '\n' ' ')"

clean:
	rm -rf build
