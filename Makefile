SIGNOFF ?= signoff
CONFIG := signoff/mdll.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build lock test unit signoff line pfdcp loop clean

all: build

build:
	$(PYTHON) -m compileall -q tools benches
	$(SIGNOFF) validate $(CONFIG)

# closed lock run of the whole transistor loop at the typical corner
lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# one bench at one corner while designing, e.g. make line CORNER=ss
line pfdcp loop gate_phase bias cp pfd retime combiner:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
