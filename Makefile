# The CI sample: the release's combinational and three-state cells from the kit's plain
# netlists, both libraries, at tt_025C_1v80. ETCHAR_JOBS sets the ngspice workers.

ETCHAR_JOBS ?= 2
export ETCHAR_JOBS

CORNER := tt_025C_1v80
VARIANTS := hd_plain hdll_plain
CELLS_hd_plain := inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2
CELLS_hdll_plain := inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2
SOURCES := Makefile bin/etchar decks/spiceinit $(wildcard lib/etchar/*.tcl decks/*.sp cells/*.tcl corners/*.tcl)
LIBRARIES := $(foreach variant,$(VARIANTS),build/lib/$(variant)/$(CORNER).lib)

.PHONY: all check test slowest signoff bench release clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(LIBRARIES)

# One invocation characterises every cell of a variant and writes one file a cell.
build/cells/%/$(CORNER)/stamp: $(SOURCES)
	bin/etchar char --variant $* --corner $(CORNER) $(CELLS_$*)
	touch $@

build/lib/%/$(CORNER).lib: build/cells/%/$(CORNER)/stamp
	bin/etchar merge --output $@ $(foreach cell,$(CELLS_$*),build/cells/$*/$(CORNER)/$(cell).lib)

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

# Twelve inv_8 delay points, one ngspice a point and then through the pool; about three
# minutes, most of it in twelve model loads.
bench:
	bin/etchar bench

# Everything built so far, judged by signoff, with each configuration's verdict and kit
# median written to doc/release.rst. The CI sample holds every cell and variant built so
# far, so the release judges the same libraries.
RUN = make release, $(CORNER), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- Makefile bin lib decks cells corners signoff || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d), ETCHAR_JOBS=$(ETCHAR_JOBS)

release: all slowest
	@status=0; for variant in $(VARIANTS); do \
	    signoff run signoff/$$variant.toml || status=1; \
	done; \
	bin/etchar release --output doc/release.rst --run "$(RUN)" \
	    $(foreach variant,$(VARIANTS),signoff/$(variant).toml) || status=1; \
	exit $$status

clean:
	rm -rf build/cells build/lib build/run build/netlists build/signoff build/bench
