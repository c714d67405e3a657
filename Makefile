# Sutmix: downconversion mixer with offset trim on IHP SG13G2

PYTHON ?= .venv/bin/python
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CORE_GDS := build/layout/sutmix_core.gds
CORE_NETLIST := build/extracted/sutmix_core_merged.spice

.DEFAULT_GOAL := all

include rtl/Makefile.inc
include flow/Makefile.inc

.PHONY: all venv gmid typ trim blocks cputime test pytest signoff netlists review review-r1 review-r2 crossings mc model linearity code-sweep clean

all: venv rtl netlists

venv: .venv/installed

.venv/installed:
	python3 -m venv .venv
	PIP_NO_CACHE_DIR=1 .venv/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib gdstk pytest
	touch $@

netlists: spice/sutmix_dac.sp

spice/sutmix_dac.sp: spice/sutmix_dac.py
	$(PYTHON) $<

gmid: venv
	$(PYTHON) -m sutmix.gmid --out build/gmid --plot doc/gmid.png

typ: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.typ

trim: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.trim --dir build/trim/tt --corner tt_1v20_27c --core $(CORE_NETLIST)

blocks: all
	$(PYTHON) -m sutmix.blocks --corner tt_1v20_27c

cputime: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.cputime

review: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.review r2 r5 r7

review-r1: all
	$(PYTHON) -m sutmix.review r1 --jobs 4

crossings: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.crossings --jobs 3

model: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.model_records

# outside CI: about 12 CPU minutes a run at tt, 21 runs
linearity: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.linearity --jobs 2

code-sweep: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.code_sweep

mc: all $(CORE_NETLIST)
	$(PYTHON) -m sutmix.mc --jobs 2

review-r2: all
	$(PYTHON) -m sutmix.review r2 --samples 24 --jobs 3

pytest: all
	$(PYTHON) -m pytest -q tests

# drawn core: GDS, Magic's extraction, then our finger-merged netlist that sign-off simulates
$(CORE_GDS): layout/sutmix_core.py layout/drawing.py | venv
	$(PYTHON) layout/sutmix_core.py

$(CORE_NETLIST): $(CORE_GDS) layout/magic.toml layout/merge_fingers.py spice/sutmix_core.sp spice/sutmix_gm.sp spice/sutmix_quad.sp \
		spice/sutmix_load.sp spice/sutmix_dac.sp
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff extract layout/magic.toml sutmix_core
	$(PYTHON) layout/merge_fingers.py build/extracted/sutmix_core.spice $@

.PHONY: core.gds kit-rules
core.gds: netlists $(CORE_NETLIST) build/lef/sutmix_core.lef
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/sutmix_core.toml --only drc,lvs,pex,lef
	$(PYTHON) -m layout.kit_rules $(CORE_GDS) --cell sutmix_core
	klayout -zz -r layout/render.py -rd gds=$(CORE_GDS) -rd png=doc/core_layout.png

# LEF abstracts of the drawn blocks, for the integrator
build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	mkdir -p build/lef
	CELL=$* GDS=$(CURDIR)/$< LEF=$(CURDIR)/$@ magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl > build/lef/$*.log 2>&1
	test -s $@

# the blocks drawn beyond the core, each with its own analog configuration
# every block with a layout script of its own, beside the core
BLOCKS := $(filter-out sutmix_core,$(basename $(notdir $(wildcard layout/sutmix_*.py))))

.PRECIOUS: build/layout/%.gds build/extracted/%_merged.spice build/lef/%.lef

build/layout/%.gds: layout/%.py layout/drawing.py | venv
	$(PYTHON) layout/$*.py

build/extracted/%_merged.spice: build/layout/%.gds layout/magic_%.toml layout/merge_fingers.py spice/%.sp
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff extract layout/magic_$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

define block_checks
.PHONY: $(1).gds
$(1).gds: netlists build/extracted/$(1)_merged.spice build/lef/$(1).lef
	PATH=$(CURDIR)/.venv/bin:$$$$PATH signoff run signoff/$(1).toml --only drc,lvs,pex,lef
	$(PYTHON) -m layout.kit_rules build/layout/$(1).gds --cell $(1)
	klayout -zz -r layout/render.py -rd gds=build/layout/$(1).gds -rd png=doc/$(1)_layout.png
endef
$(foreach block,$(BLOCKS),$(eval $(call block_checks,$(block))))

.PHONY: blocks.gds
blocks.gds: $(addsuffix .gds,$(BLOCKS))

kit-rules: $(CORE_GDS) $(foreach block,$(BLOCKS),build/layout/$(block).gds)
	$(PYTHON) -m layout.kit_rules $(CORE_GDS) --cell sutmix_core
	$(foreach block,$(BLOCKS),$(PYTHON) -m layout.kit_rules build/layout/$(block).gds --cell $(block) &&) true

# every configuration in signoff/ runs, and any one that does not pass fails the target
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all $(CORE_NETLIST) build/lef/sutmix_core.lef $(foreach block,$(BLOCKS),build/extracted/$(block)_merged.spice build/lef/$(block).lef)
	failed=0; for configuration in $(CONFIGURATIONS); do \
		PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $$configuration || failed=1; done; exit $$failed

test: pytest kit-rules signoff

clean:
	rm -rf build
