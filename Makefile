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

# Descriptions are built together, so one refused description writes nothing
build/thicket.gds: $(THICKET) $(CELLS)
	$(THICKET) build $(CELLS) --out build
	$(THICKET) merge --out build

test: all
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/thicket.toml

check: test signoff

clean:
	rm -rf build
