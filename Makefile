CARGO ?= cargo
SIGNOFF ?= signoff
BIN := target/release/inset-bridge
PATTERNS := $(wildcard tests/cases/patterns/*.toml)
CELLS := $(patsubst tests/cases/patterns/%.toml,build/primitives/%.gds,$(PATTERNS))
BLOCKS := $(basename $(notdir $(wildcard blocks/*.toml)))
NETLISTS := $(foreach block,$(BLOCKS),build/$(block)/$(block).spice)
CONFIGS := signoff/primitives.toml signoff/mbts_multiplier.toml
SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock

.PHONY: all test clean characterise

all: $(CELLS) $(NETLISTS)

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

build/primitives/%.gds: tests/cases/patterns/%.toml $(BIN)
	$(BIN) build $< build/primitives

# a pattern rule cannot repeat the stem in the folder and the file name
define block_netlist
build/$(1)/$(1).spice: blocks/$(1).toml $(BIN) | $(CELLS)
	$(BIN) netlist $$< build/$(1)
endef
$(foreach block,$(BLOCKS),$(eval $(call block_netlist,$(block))))

# every configuration runs even when an earlier one fails
test: all
	$(CARGO) test --release --locked
	sizing/test_characterise.sh
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# rebuilds the committed sizing/mos.table, about a minute on three cores
characterise:
	sizing/characterise.sh
	sizing/check_table.sh

clean:
	rm -rf build
