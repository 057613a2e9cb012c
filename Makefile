# ----------------------------------------------------------------------------
# Makefile : build every cell, run the tests and the sign-off
# ----------------------------------------------------------------------------

CARGO   ?= cargo
PYTHON  ?= python3
THICKET := target/release/thicket
CELLS   := $(sort $(wildcard cells/*.toml))
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

.PHONY: all check test signoff clean

all: build/merged

$(THICKET): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

# Rewritten only when the list of descriptions changes. A deleted description
# leaves no newer file behind, so the merge also depends on this list.
build/descriptions: FORCE
	@mkdir -p build
	@printf '%s\n' $(CELLS) > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# Descriptions are built together, so one refused description writes nothing.
# The merged files of every block are removed before the merge, so that a
# block whose last description is gone leaves no stale library behind.
build/merged: $(THICKET) $(CELLS) build/descriptions
	$(THICKET) build $(CELLS) --out build
	rm -f build/*.spice build/*.gds build/*.lef
	$(THICKET) merge --out build
	touch $@

test: all
	$(CARGO) test --release --locked
	$(PYTHON) -m pytest tests/sizing -q

signoff: all
	signoff run signoff/thicket.toml

check: test signoff

clean:
	rm -rf build

FORCE:
