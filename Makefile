# Sutmix: downconversion mixer with offset trim on IHP SG13G2

PYTHON ?= .venv/bin/python
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.DEFAULT_GOAL := all

include rtl/Makefile.inc

.PHONY: all venv gmid typ trim blocks cputime test pytest signoff netlists review review-r1 review-r2 crossings mc clean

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

typ: all
	$(PYTHON) -m sutmix.typ

trim: all
	$(PYTHON) -m sutmix.trim --dir build/trim/tt --corner tt_1v20_27c

blocks: all
	$(PYTHON) -m sutmix.blocks --corner tt_1v20_27c

cputime: all
	$(PYTHON) -m sutmix.cputime

review: all
	$(PYTHON) -m sutmix.review r2 r7

review-r1: all
	$(PYTHON) -m sutmix.review r1 --jobs 4

crossings: all
	$(PYTHON) -m sutmix.crossings --jobs 3

mc: all
	$(PYTHON) -m sutmix.mc --jobs 3

review-r2: all
	$(PYTHON) -m sutmix.review r2 --samples 24 --jobs 3

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/sutmix.toml

test: pytest signoff

.PHONY: kit-rules
kit-rules: venv
	$(PYTHON) -m layout.kit_rules build/layout/sutmix_core.gds --cell sutmix_core

.PHONY: core.gds
core.gds: venv netlists
	$(PYTHON) layout/sutmix_core.py
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/sutmix_core.toml --only drc,lvs,pex
	klayout -zz -r layout/render.py -rd gds=build/layout/sutmix_core.gds -rd png=doc/core_layout.png

clean:
	rm -rf build
