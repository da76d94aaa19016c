# The CI sample holds one cell a code path, from the kit's plain netlists: at
# tt_025C_1v80 inv_8, xor2_1, the three-state buffer ebufn_2 and the flop dfrtp_1 in hd
# and inv_8 in hdll; at the slowest kit corner, ss_n40C_1v28, inv_8 in hd.
# make release builds all six release cells in both libraries at every kit corner.
# ETCHAR_JOBS sets the ngspice workers.

ETCHAR_JOBS ?= 2
export ETCHAR_JOBS

VARIANTS := hd_plain hdll_plain
FLOPS := dfrtp_1

# The sample, as VARIANT/CORNER pairs and the cells of each. Each pair is one library,
# judged by its own signoff configuration.
SAMPLE := hd_plain/tt_025C_1v80 hdll_plain/tt_025C_1v80 hd_plain/ss_n40C_1v28
CELLS.hd_plain.tt_025C_1v80 := inv_8 xor2_1 ebufn_2 dfrtp_1
CELLS.hdll_plain.tt_025C_1v80 := inv_8
CELLS.hd_plain.ss_n40C_1v28 := inv_8
CONFIGS := hd_plain hdll_plain hd_plain_slow

# The release: every kit corner of each library, or with SUBSET=method the method subset
# (tt_025C_1v80 and the slowest and fastest kit corner of each library); CORNERS and
# CELLS narrow it further.
KIT_CORNERS.hd_plain := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 tt_100C_1v80 ss_100C_1v40 \
    ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v60 ss_n40C_1v76 \
    ff_100C_1v65 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95
KIT_CORNERS.hdll_plain := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
METHOD_CORNERS.hd_plain := tt_025C_1v80 ss_n40C_1v28 ff_n40C_1v95
METHOD_CORNERS.hdll_plain := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
SUBSET ?= all
CELLS ?= inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2 dfrtp_1
release_corners = $(filter $(if $(CORNERS),$(CORNERS),$(if $(filter method,$(SUBSET)),$(METHOD_CORNERS.$1),$(KIT_CORNERS.$1))),$(KIT_CORNERS.$1))
RELEASE := $(foreach variant,$(VARIANTS),$(addprefix $(variant)/,$(call release_corners,$(variant))))

variant = $(firstword $(subst /, ,$1))
corner = $(lastword $(subst /, ,$1))
cells = $(CELLS.$(subst /,.,$1))
SOURCES := Makefile bin/etchar decks/spiceinit $(wildcard lib/etchar/*.tcl decks/*.sp cells/*.tcl corners/*.tcl)
LIBRARIES := $(foreach pair,$(SAMPLE),build/lib/$(pair).lib)
RELEASE_LIBRARIES := $(foreach pair,$(RELEASE),build/release/lib/$(pair).lib)

.PHONY: all check test slowest constraints steprule signoff bench release clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: $(LIBRARIES)

# One invocation characterises every cell of a variant at a corner and writes one file
# a cell.
build/cells/%/stamp: $(SOURCES)
	bin/etchar char --variant $(call variant,$*) --corner $(call corner,$*) $(call cells,$*)
	touch $@

build/lib/%.lib: build/cells/%/stamp
	bin/etchar merge --output $@ $(foreach cell,$(call cells,$*),build/cells/$*/$(cell).lib)

# The release characterises every time it runs, so that CELLS may change between runs;
# the cache holds what ran before. A cell that fails is left out of its library, where
# signoff finds it missing (a pending row names it with its measured error), and the
# others go on. The stamp lists the files this invocation wrote, and only those are
# merged, so that an earlier file is never taken.
build/cells/%/release.stamp: FORCE
	@mkdir -p $(@D)
	-bin/etchar char --variant $(call variant,$*) --corner $(call corner,$*) $(CELLS) > $@.out
	sed -n 's/^wrote //p' $@.out > $@
	rm -f $@.out

build/release/lib/%.lib: build/cells/%/release.stamp
	bin/etchar merge --output $@ $$(cat $<)

test:
	tclsh tests/all.tcl

# Each default arc must give its slowest side state, which signoff does not hold.
slowest: all
	bin/etchar slowest $(LIBRARIES)

# Each flop's constraint tables against plain bisection off the grid, and one pulse
# width against pulses 2 ps longer and shorter, which signoff compares only roughly.
constraints: all
	@status=0; \
	$(foreach pair,$(SAMPLE),$(foreach cell,$(filter $(FLOPS),$(call cells,$(pair))),bin/etchar constraints --variant $(call variant,$(pair)) --corner $(call corner,$(pair)) $(cell) || status=1;)) \
	exit $$status

# Delays and transitions against a 0.1 ps step and against settle parts half as long
# again, at three places of each cell of the sample.
steprule: all
	@status=0; \
	$(foreach pair,$(SAMPLE),bin/etchar steprule --variant $(call variant,$(pair)) --corner $(call corner,$(pair)) $(call cells,$(pair)) || status=1;) \
	exit $$status

# Every configuration runs even when one fails.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

check: test slowest constraints steprule signoff

# Twelve inv_8 delay points, one ngspice a point and then through the pool; about three
# minutes, most of it in twelve model loads.
bench:
	bin/etchar bench

# The release cells in both libraries at the release's corners, with the slowest side
# state, constraint and step rule checks, judged by signoff through a configuration a
# variant that bin/etchar config writes for those corners and cells, and each
# configuration's verdict and kit medians written to doc/release.rst, and the error
# against the kit's tables a corner to doc/kit_error.rst.
# The run's name gives every variable that narrows it.
narrowed = $(if $(filter-out file default undefined,$(origin $1)), $1='$($1)')
RUN = make release SUBSET=$(SUBSET)$(if $(CORNERS), CORNERS='$(CORNERS)')$(call narrowed,CELLS)$(call narrowed,VARIANTS), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- Makefile bin lib decks cells corners signoff || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d), ETCHAR_JOBS=$(ETCHAR_JOBS)

# The release uses every core unless ETCHAR_JOBS is given.
release: export ETCHAR_JOBS := $(if $(filter command line environment,$(origin ETCHAR_JOBS)),$(ETCHAR_JOBS),$(shell nproc))
release: $(RELEASE_LIBRARIES)
	@status=0; \
	bin/etchar slowest $(RELEASE_LIBRARIES) || status=1; \
	$(foreach pair,$(RELEASE),$(foreach cell,$(filter $(FLOPS),$(CELLS)),bin/etchar constraints --variant $(call variant,$(pair)) --corner $(call corner,$(pair)) $(cell) || status=1;)) \
	$(foreach pair,$(RELEASE),bin/etchar steprule --variant $(call variant,$(pair)) --corner $(call corner,$(pair)) $(CELLS) || status=1;) \
	configs=""; \
	$(foreach variant,$(VARIANTS),$(if $(call release_corners,$(variant)),bin/etchar config --variant $(variant) --corners "$(call release_corners,$(variant))" --cells "$(CELLS)" --output build/release/signoff/$(variant).toml || status=1; signoff run build/release/signoff/$(variant).toml || status=1; configs="$$configs build/release/signoff/$(variant).toml";)) \
	bin/etchar release --output doc/release.rst --run "$(RUN)" $$configs || status=1; \
	bin/etchar kitreport --output doc/kit_error.rst --run "$(RUN)" \
	    $(foreach variant,$(VARIANTS),$(foreach corner,$(call release_corners,$(variant)),build/signoff/$(variant)/models/reference.$(corner).csv)) || status=1; \
	exit $$status

clean:
	rm -rf build/cells build/lib build/release build/run build/netlists build/signoff build/bench
