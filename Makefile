CARGO ?= cargo
POMGEN := target/release/pomgen
DESIGN := design/vreg.toml
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all views refresh test clean

all: views

$(POMGEN): $(SOURCES)
	$(CARGO) build --release --locked

# netlists, GDS and LEF from the sizes already in the design file
views: $(POMGEN) $(DESIGN)
	$(POMGEN) views $(DESIGN) --out build

# copies the built netlists and LEF over the committed ones
refresh: views
	cp build/spice/*.spice build/lef/*.lef views/

test: views
	$(CARGO) test --release --locked --lib --tests
	status=0; signoff run signoff/vreg.toml || status=$$?; \
	echo "open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

clean:
	rm -rf build target
