PYTHON ?= python3
CONFIG := signoff/sabcap.toml
CORNER ?= typ
COSIM := build/cosim/counter_cosim.so
RTL := rtl/sabcap_counter.sv
WRAPPER := bench/counter_cosim.sv

.PHONY: all cosim lint bank test chain sim signoff check clean

all: cosim

# vlnggen names its output after the first .v file, and there is none, so
# it writes ".so"; the rule renames it
cosim: $(COSIM)

$(COSIM): $(RTL) $(WRAPPER)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module counter_cosim \
	    ../../$(WRAPPER) ../../$(RTL) > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

lint:
	verilator --lint-only -Wall $(RTL)

bank:
	$(PYTHON) scripts/gen_mirror_bank.py

test:
	$(PYTHON) -m pytest -q tests

chain: cosim
	signoff sim $(CONFIG) chain --corner $(CORNER)

sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

# the test command: measurement tests, then the whole sign-off
check: cosim test
	signoff run $(CONFIG)
