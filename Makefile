SIGNOFF ?= signoff
CONFIG := signoff/mdll.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build lock test unit signoff line pfdcp loop logic rtl-lint rtl-synth clean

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

# controller: lint, synthesis and the logic bench around the model
rtl-lint:
	verilator --lint-only -Wall --top-module mdll_ctrl rtl/*.sv
	iverilog -g2012 -o /dev/null rtl/*.sv

rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv --top mdll_ctrl; synth -top mdll_ctrl; check -assert; stat"

logic:
	$(SIGNOFF) sim $(CONFIG) logic

clean:
	rm -rf build
