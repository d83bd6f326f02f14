CARGO ?= cargo
SIGNOFF ?= signoff
BIN := target/release/inset-bridge
PATTERNS := $(wildcard tests/cases/patterns/*.toml)
PRIMITIVES := $(wildcard tests/cases/primitives/*.toml)
DESCRIPTIONS := $(PATTERNS) $(PRIMITIVES)
CELLS := $(patsubst %.toml,build/primitives/%.gds,$(notdir $(DESCRIPTIONS)))
BLOCKS := $(basename $(notdir $(wildcard blocks/*.toml)))
NETLISTS := $(foreach block,$(BLOCKS),build/$(block)/$(block).spice)
CONFIGS := signoff/primitives.toml signoff/mbts_multiplier.toml
SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock

.PHONY: all test clean characterise mc check planted crossings

all: $(CELLS) $(NETLISTS)

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

build/primitives/%.gds: tests/cases/patterns/%.toml $(BIN)
	$(BIN) build $< build/primitives

build/primitives/%.gds: tests/cases/primitives/%.toml $(BIN)
	$(BIN) build $< build/primitives

# a pattern rule cannot repeat the stem in the folder and the file name
define block_netlist
build/$(1)/$(1).spice: blocks/$(1).toml $(BIN) | $(CELLS)
	$(BIN) netlist $$< build/$(1)
endef
$(foreach block,$(BLOCKS),$(eval $(call block_netlist,$(block))))

check: $(CELLS)
	$(BIN) check $(foreach description,$(DESCRIPTIONS),$(description) build/primitives/$(basename $(notdir $(description))).gds)

# planted faults that need a patched copy of the library (the ones that edit a built GDS are tests of
# tests/checks.rs and the ring fault of signoff/primitives.toml); the copies share one cargo target
planted: $(BIN)
	sh tests/faults/abab_wiring.sh
	sh tests/faults/fewest_breaks.sh

# every configuration runs even when an earlier one fails
test: all check planted
	$(CARGO) test --release --locked
	sizing/test_characterise.sh
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# rebuilds the committed sizing/mos.table, about a minute on three cores
characterise:
	sizing/characterise.sh
	sizing/check_table.sh

# 500 fixed seeds of the mismatch bench at tt and at fs_hot, the offset's worst corner in the 30-sample
# runs, about an hour on three cores. signoff sim exits 1 when a row misses, which the report shows, so
# its status is ignored; a run that signoff voided leaves no value in values.csv, and inset-bridge mc
# refuses the folder then.
MC_CORNERS := tt,fs_hot
MC_SAMPLES := 500
MC_RUN := $(SIGNOFF) sim signoff/mbts_multiplier.toml mismatch --schematic --samples $(MC_SAMPLES) --corner $(MC_CORNERS) -j 3

mc: $(NETLISTS) $(BIN)
	rm -rf build/mc
	mkdir -p build/mc mc
	git describe --always --dirty > build/mc/commit
	-OMP_NUM_THREADS=1 $(MC_RUN) --out build/mc/signoff > build/mc/sim.txt 2>&1
	$(BIN) mc build/mc/signoff/spec/mismatch --limits signoff/mbts_multiplier.limits.toml --samples $(MC_SAMPLES) \
		--run "make mc, $(MC_RUN), on commit $$(cat build/mc/commit)" > build/mc/report.txt
	mv build/mc/report.txt mc/report.txt

# The crossings of passives against transistors, dc bench only and outside CI. signoff sim exits 1
# when a binding row of the bench, full scale among them, misses at either crossing.
CROSSINGS := ss_hot_res_low,fs_hot_res_low

crossings: build/mbts_multiplier/mbts_multiplier.spice $(BIN)
	rm -rf build/crossings
	OMP_NUM_THREADS=1 $(SIGNOFF) sim signoff/mbts_multiplier_crossings.toml dc --schematic --corner $(CROSSINGS) -j 2 --out build/crossings

clean:
	rm -rf build
