# ==============================================================================
# Makefile             benches, tests and sign-off of renewsampler
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= tt
SAMPLES ?= 0
CONFIG  := signoff/renewsampler.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := thd conventional power stress wakeup powerdown loop startup floor

.PHONY: all thd test unit signoff layout layout-png $(BENCHES)

all: thd

# main figure: THD at typical, no mismatch samples
thd:
	signoff sim $(CONFIG) thd --corner $(CORNER) --samples $(SAMPLES)

# measurement tests, the drawn core, then the whole sign-off
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# drawn reset core, and its picture in doc/
layout:
	$(PYTHON) layout/reset_core.py build/layout/reset_core.gds

layout-png:
	$(PYTHON) layout/reset_core.py build/layout/reset_core.gds --png doc/reset_core_layout.png

# one bench at one corner: make stress CORNER=ss
$(filter-out thd,$(BENCHES)):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)
