# ==============================================================================
# Makefile             benches, tests and sign-off of renewsampler
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= tt
SAMPLES ?= 0
CONFIG  := signoff/renewsampler.toml
BENCHES := thd conventional power stress wakeup powerdown loop startup floor clock

.PHONY: all thd test unit signoff $(BENCHES)

all: thd

# main figure: THD at typical, no mismatch samples
thd:
	signoff sim $(CONFIG) thd --corner $(CORNER) --samples $(SAMPLES)

# measurement tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner: make stress CORNER=ss
$(filter-out thd,$(BENCHES)):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)
