PYTHON ?= python3
CONFIG := signoff/sabcap.toml
CORNER ?= typ
COSIM := build/cosim/counter_cosim.so
RTL := rtl/sabcap_counter.sv
WRAPPER := bench/counter_cosim.sv

.PHONY: all cosim lint bank test chain sim signoff check clean crossings crossings-chain chain-mismatch \
	layout netlists rules model-records plots flow shares harmonics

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

chain: cosim layout netlists
	signoff sim $(CONFIG) chain --corner $(CORNER)

sim: cosim layout netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim layout netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

# the counter's OpenROAD flow alone, into build/flow
flow:
	bash flow/run.sh

# runs kept out of the sign-off, each into its own folder under build/
CROSSING_CONFIG := bench/crossings.toml
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs sf_cold sf_hot fs_cold fs_hot
JOBS ?= 2

# each block's shortest bench once at every crossing, the sensor's ends where it matters;
# `make -k -j4 crossings` runs four crossings at once and the rest after a failed one
crossings: $(addprefix crossing-benches-,$(CROSSINGS))

crossing-benches-%: layout netlists
	@failed=0; \
	signoff sim $(CROSSING_CONFIG) conductance trip bias --corner $* --samples 0 \
	    -j $(JOBS) --out build/crossings/$*/dc || failed=1; \
	signoff sim $(CROSSING_CONFIG) phase stability --corner $* --at cx=2p,4p \
	    -j $(JOBS) --out build/crossings/$*/ac || failed=1; \
	exit $$failed

# the chain at every crossing with 2 and 4 pF over 600 us, as recorded, some minutes a run; `make -k -j4 crossings-chain`
# runs four crossings at once. supply and temperature are pinned at the crossing's own, so that
# the supply current row adds no run at 1.2 V and 27 C
CROSSING_SUPPLY_ss_cold := 1.08 -40
CROSSING_SUPPLY_ff_hot_low := 1.08 85
CROSSING_SUPPLY_ss_bcs := 1.08 -40
CROSSING_SUPPLY_ff_wcs := 1.32 85
CROSSING_SUPPLY_sf_cold := 1.08 -40
CROSSING_SUPPLY_sf_hot := 1.08 85
CROSSING_SUPPLY_fs_cold := 1.08 -40
CROSSING_SUPPLY_fs_hot := 1.08 85

crossings-chain: $(addprefix crossing-chain-,$(CROSSINGS))

crossing-chain-%: cosim layout netlists
	signoff sim $(CROSSING_CONFIG) chain --corner $* --at cx=2p,4p \
	    --at vdd=$(word 1,$(CROSSING_SUPPLY_$*)) --at temp=$(word 2,$(CROSSING_SUPPLY_$*)) --at tstop=600u \
	    --samples 0 -j $(JOBS) --out build/crossings/$*/chain

# the chain at slow_cold with 4 pF over the first 16 mismatch samples, and once without mismatch
# for the chain's own rows; the supply and temperature are pinned so that the supply current
# row adds no run at 1.2 V and 27 C
chain-mismatch: cosim layout netlists
	signoff sim $(CROSSING_CONFIG) chain --corner slow_cold --at cx=4p --at vdd=1.08 --at temp=-40 \
	    --at tstop=800u --samples 16 -j $(JOBS) --out build/chain-mismatch

# each cell's current into the sensor node and n2 with its harmonics, at one corner and Cx;
# `make harmonics CORNER=sf_cold CX=4p TSTOP=600u` runs the crossing where the second harmonic is
# largest, as long as the crossings' chain
CX ?= 3p
TSTOP ?= 280u
harmonics: layout netlists
	signoff sim $(CROSSING_CONFIG) harmonics --corner $(CORNER) --at cx=$(CX) --at tstop=$(TSTOP) \
	    --samples 0 -j 1 --out build/harmonics/$(CORNER)_$(CX)

# the spread of the DC e at slow_cold by device group, mismatch drawn in one group at a time
# over 32 samples (about 40 CPU minutes); the table goes to build/shares/groups/shares.txt
shares: layout netlists
	signoff sim $(CONFIG) conductance --corner slow_cold --samples 2 -j $(JOBS) --out build/shares/run
	$(PYTHON) scripts/mismatch_shares.py build/shares/run/spec/conductance/slow_cold_sample_1 \
	    --out build/shares/groups --samples 32 --jobs $(JOBS)

# the model bench at every corner, then its records from those runs into doc/model_records.rst,
# failures included; kept out of the sign-off
MODEL_RECORDS := signoff sim $(CONFIG) model --corner typ,slow_hot,slow_cold,fast_hot -j $(JOBS) --out build/model-records

model-records: layout netlists
	@status=0; $(MODEL_RECORDS) || status=1; \
	$(PYTHON) -m model.records build/model-records/spec/model doc/model_records.rst \
	    --command "$(MODEL_RECORDS)" || status=1; \
	exit $$status

# datasheet plots in doc/ from a recorded sign-off run; LABEL names the run on every figure
RUN ?= build/signoff/sabcap/spec
LABEL ?= sign-off run in $(RUN)

plots:
	$(PYTHON) -m scripts.plots $(RUN) --run "$(LABEL)" --out doc

# drawn blocks; each script writes build/layout/NAME.gds
DRAWN := mirror_bank bias ota_degen ota_limiter follower core
layout: $(DRAWN:%=build/layout/%.gds)

# the kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names, so two builds at once (the sign-off's fault copies) read each other's half-written files
build/layout/%.gds: layout/%.py layout/kit.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON) layout/$*.py; status=$$?; rm -rf $$scratch; exit $$status

build/layout/mirror_bank.gds: scripts/gen_mirror_bank.py
build/layout/bias.gds: layout/mirror_bank.py scripts/gen_mirror_bank.py
build/layout/core.gds: layout/ota_degen.py layout/ota_limiter.py layout/follower.py

# Magic's extraction with the drawn source-tied n-wells added, which it leaves out, and its
# floating nodes tied so that transients keep their pace
CELLS := ota_degen ota_limiter follower
netlists: build/netlists/core.spice build/netlists/bias.spice build/netlists/mirror_bank.spice \
	$(CELLS:%=build/netlists/%.spice)

build/netlists/%.spice: build/layout/%.gds circuit/%.spice measure/extracted.py measure/netlist.py measure/gds.py
	signoff extract -D netlist= signoff/$*.toml $*
	$(PYTHON) -m measure.extracted build/extracted/$*.spice $@ $(if $(filter-out mirror_bank,$*),--layout build/layout/$*.gds --top $*)

# the core's cells, for benches that place them alone, with their fingers joined; each has its
# own log folder so that parallel makes do not empty one another's. the follower's only well is on vdd
$(CELLS:%=build/netlists/%.spice): build/netlists/%.spice: build/layout/%.gds circuit/%.spice \
	    measure/extracted.py measure/netlist.py measure/gds.py
	signoff extract -D netlist= --out build/signoff/extract-$* signoff/core.toml $*
	$(PYTHON) -m measure.extracted build/extracted/$*.spice $@ --fingers \
	    $(if $(filter-out follower,$*),--layout build/layout/$*.gds --top $*)

# the project's own measure of the substrate-tie distance and the wide-line space
rules: build/layout/core.gds build/layout/bias.gds build/layout/mirror_bank.gds
	@failed=0; for block in core bias mirror_bank; do \
	    $(PYTHON) -m measure.rules build/layout/$$block.gds $$block || failed=1; \
	done; exit $$failed

# the test command: measurement tests, the layouts and their rules, then every sign-off configuration
CONFIGS := sabcap core bias mirror_bank
check: cosim test layout netlists rules
	@failed=0; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || failed=1; \
	done; exit $$failed
