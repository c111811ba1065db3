CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := ac noise prbs soa dacs testmode trim stability startup

.PHONY: all build test pytest signoff validate $(BENCHES) plots clean

all: build

build: validate
	python3 -m perlane.prbs --check benches/prbs7.inc

validate:
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

$(BENCHES):
	signoff sim signoff/receiver.toml $@ --corner $(CORNER)

plots:
	python3 doc/plots.py

clean:
	rm -rf build
