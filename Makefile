# ----------------------------------------------------------------------------
# Makefile : build every cell, run the tests and the sign-off
# ----------------------------------------------------------------------------

CARGO   ?= cargo
PYTHON  ?= python3
THICKET := target/release/thicket
CELLS   := $(sort $(wildcard cells/*.toml))
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

.PHONY: all check test signoff check-rings check-pcell clean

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
	$(PYTHON) -m pytest tests/sizing tests/checks -q

signoff: all
	signoff run signoff/thicket.toml

# Guard rings of the analog cells, those whose description says kind = "analog"
# under [cell]: every gate inside a closed ring on its supply (checks/guard_ring.py)
check-rings: all
	@cells=$$(python3 -c 'import sys, tomllib; [print(d["cell"]["name"]) for d in (tomllib.load(open(f, "rb")) for f in sys.argv[1:]) if d.get("cell", {}).get("kind") == "analog"]' $(CELLS)) || exit 1; \
	[ -n "$$cells" ] || { echo "check-rings: no description in cells/ has kind = \"analog\" under [cell]" >&2; exit 1; }; \
	gds=; for cell in $$cells; do gds="$$gds build/gds/$$cell.gds"; done; \
	echo "klayout -zz -r checks/guard_ring.py -rd gds=\"$${gds# }\""; \
	klayout -zz -r checks/guard_ring.py -rd gds="$${gds# }"

# The mos primitive against the kit's SG13_dev nmos and pmos PCells over the
# sizes listed in checks/pcell_peer.py; KLAYOUT_PATH loads the kit's library
check-pcell: $(THICKET)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r checks/pcell_peer.py -rd thicket=$(THICKET)

check: test check-rings check-pcell signoff

clean:
	rm -rf build

FORCE:
