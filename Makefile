# The CI sample holds one cell a code path, from the kit's plain netlists at
# tt_025C_1v80: inv_8 and xor2_1 in both libraries, and the three-state buffer ebufn_2
# and the flop dfrtp_1 in hd. make release builds all six release cells in both.
# ETCHAR_JOBS sets the ngspice workers.

ETCHAR_JOBS ?= 2
export ETCHAR_JOBS

CORNER := tt_025C_1v80
VARIANTS := hd_plain hdll_plain
CELLS_hd_plain := inv_8 xor2_1 ebufn_2 dfrtp_1
CELLS_hdll_plain := inv_8 xor2_1
RELEASE_CELLS_hd_plain := inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2 dfrtp_1
RELEASE_CELLS_hdll_plain := inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2 dfrtp_1
FLOPS := dfrtp_1
CHECKED := $(foreach variant,$(VARIANTS),$(addprefix $(variant):,$(filter $(FLOPS),$(CELLS_$(variant)))))
RELEASE_CHECKED := $(foreach variant,$(VARIANTS),$(addprefix $(variant):,$(filter $(FLOPS),$(RELEASE_CELLS_$(variant)))))
SOURCES := Makefile bin/etchar decks/spiceinit $(wildcard lib/etchar/*.tcl decks/*.sp cells/*.tcl corners/*.tcl)
LIBRARIES := $(foreach variant,$(VARIANTS),build/lib/$(variant)/$(CORNER).lib)
RELEASE_LIBRARIES := $(foreach variant,$(VARIANTS),build/release/lib/$(variant)/$(CORNER).lib)

.PHONY: all check test slowest constraints steprule signoff bench release clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(LIBRARIES)

# One invocation characterises every cell of a variant and writes one file a cell.
build/cells/%/$(CORNER)/stamp: $(SOURCES)
	bin/etchar char --variant $* --corner $(CORNER) $(CELLS_$*)
	touch $@

build/lib/%/$(CORNER).lib: build/cells/%/$(CORNER)/stamp
	bin/etchar merge --output $@ $(foreach cell,$(CELLS_$*),build/cells/$*/$(CORNER)/$(cell).lib)

# The release characterises the cells the sample leaves out; the cache holds the rest.
build/cells/%/$(CORNER)/release.stamp: $(SOURCES)
	bin/etchar char --variant $* --corner $(CORNER) $(RELEASE_CELLS_$*)
	touch $@

build/release/lib/%/$(CORNER).lib: build/cells/%/$(CORNER)/release.stamp
	bin/etchar merge --output $@ $(foreach cell,$(RELEASE_CELLS_$*),build/cells/$*/$(CORNER)/$(cell).lib)

test:
	tclsh tests/all.tcl

# Each default arc must give its slowest side state, which signoff does not hold.
slowest: all
	bin/etchar slowest $(LIBRARIES)

# Each flop's constraint tables against plain bisection off the grid, and one pulse
# width against pulses 2 ps longer and shorter, which signoff compares only roughly.
constraints: all
	@status=0; for pair in $(CHECKED); do \
	    bin/etchar constraints --variant $${pair%%:*} --corner $(CORNER) $${pair#*:} || status=1; \
	done; exit $$status

# Delays and transitions at the step rule against a 0.1 ps step, at three places of each
# cell of the sample.
steprule:
	@status=0; \
	$(foreach variant,$(VARIANTS),bin/etchar steprule --variant $(variant) --corner $(CORNER) $(CELLS_$(variant)) || status=1;) \
	exit $$status

# Both configurations run even when the first fails.
signoff: all
	@status=0; for variant in $(VARIANTS); do \
	    signoff run signoff/$$variant.toml || status=1; \
	done; exit $$status

check: test slowest constraints steprule signoff

# Twelve inv_8 delay points, one ngspice a point and then through the pool; about three
# minutes, most of it in twelve model loads.
bench:
	bin/etchar bench

# All six release cells in both libraries, judged by signoff through the release
# configurations, with the slowest side state and constraint checks, and each
# configuration's verdict and kit median written to doc/release.rst.
RUN = make release, $(CORNER), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- Makefile bin lib decks cells corners signoff || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d), ETCHAR_JOBS=$(ETCHAR_JOBS)

release: $(RELEASE_LIBRARIES)
	@status=0; \
	bin/etchar slowest $(RELEASE_LIBRARIES) || status=1; \
	for pair in $(RELEASE_CHECKED); do \
	    bin/etchar constraints --variant $${pair%%:*} --corner $(CORNER) $${pair#*:} || status=1; \
	done; \
	$(foreach variant,$(VARIANTS),bin/etchar steprule --variant $(variant) --corner $(CORNER) $(RELEASE_CELLS_$(variant)) || status=1;) \
	for variant in $(VARIANTS); do \
	    signoff run signoff/release/$$variant.toml || status=1; \
	done; \
	bin/etchar release --output doc/release.rst --run "$(RUN)" \
	    $(foreach variant,$(VARIANTS),signoff/release/$(variant).toml) || status=1; \
	exit $$status

clean:
	rm -rf build/cells build/lib build/release build/run build/netlists build/signoff build/bench
