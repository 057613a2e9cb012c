# ----------------------------------------------------------------------------
# Makefile : build every cell, run the tests and the sign-off
# ----------------------------------------------------------------------------

CARGO   ?= cargo
THICKET := target/release/thicket
CELLS   := $(sort $(wildcard cells/*.toml))
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/bin/*.rs)

.PHONY: all check test signoff clean

all: build/thicket.gds

$(THICKET): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

# Rewritten only when the list of descriptions changes. A deleted description
# leaves no newer file behind, so the library also depends on this list.
build/descriptions: FORCE
	@mkdir -p build
	@printf '%s\n' $(CELLS) > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# Descriptions are built together, so one refused description writes nothing
build/thicket.gds: $(THICKET) $(CELLS) build/descriptions
	$(THICKET) build $(CELLS) --out build
	$(THICKET) merge --out build

test: all
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/thicket.toml

check: test signoff

clean:
	rm -rf build

FORCE:
