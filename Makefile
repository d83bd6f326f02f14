CARGO ?= cargo
SIGNOFF ?= signoff
BIN := target/release/inset-bridge
PATTERNS := $(wildcard tests/cases/patterns/*.toml)
CELLS := $(patsubst tests/cases/patterns/%.toml,build/primitives/%.gds,$(PATTERNS))
CONFIGS := signoff/primitives.toml signoff/mbts_multiplier.toml
SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock

.PHONY: all test clean characterise

all: $(CELLS)

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

build/primitives/%.gds: tests/cases/patterns/%.toml $(BIN)
	$(BIN) build $< build/primitives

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
