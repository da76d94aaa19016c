# The default sample: inv_8 and xor2_1 from the kit's plain netlists, both libraries,
# tt_025C_1v80. ETCHAR_JOBS sets the ngspice workers.

ETCHAR_JOBS ?= 2
export ETCHAR_JOBS

CELLS := inv_8 xor2_1
CORNER := tt_025C_1v80
VARIANTS := hd_plain hdll_plain
SOURCES := bin/etchar decks/spiceinit $(wildcard lib/etchar/*.tcl decks/*.sp cells/*.tcl corners/*.tcl)
LIBRARIES := $(foreach variant,$(VARIANTS),build/lib/$(variant)/$(CORNER).lib)

.PHONY: all check test slowest signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(LIBRARIES)

# One invocation characterises every cell of a variant and writes one file a cell.
build/cells/%/$(CORNER)/stamp: $(SOURCES)
	bin/etchar char --variant $* --corner $(CORNER) $(CELLS)
	touch $@

build/lib/%/$(CORNER).lib: build/cells/%/$(CORNER)/stamp
	bin/etchar merge --output $@ $(foreach cell,$(CELLS),build/cells/$*/$(CORNER)/$(cell).lib)

test:
	tclsh tests/all.tcl

# Each default arc must give its slowest side state, which signoff does not hold.
slowest: all
	bin/etchar slowest $(LIBRARIES)

# Both configurations run even when the first fails.
signoff: all
	@status=0; for variant in $(VARIANTS); do \
	    signoff run signoff/$$variant.toml || status=1; \
	done; exit $$status

check: test slowest signoff

clean:
	rm -rf build/cells build/lib build/run build/netlists build/signoff
