CARGO ?= cargo
POMGEN := target/release/pomgen
DESIGN := design/vreg.toml
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all views tables refresh test clean

all: views tables

$(POMGEN): $(SOURCES)
	$(CARGO) build --release --locked

# netlists, GDS and LEF from the sizes already in the design file
views: $(POMGEN) $(DESIGN)
	$(POMGEN) views $(DESIGN) --out build

# device tables of the kit's transistors and passives; JOBS sets the number of ngspice workers
tables: build/tables/device-tables.md

build/tables/device-tables.md: $(POMGEN) $(DESIGN)
	$(POMGEN) tables $(DESIGN) --out build/tables $(if $(JOBS),--jobs $(JOBS))

# copies the built netlists, LEF and table report over the committed ones
refresh: views tables
	cp build/spice/*.spice build/lef/*.lef views/
	cp build/tables/device-tables.md doc/
	mkdir -p doc/device-tables
	cp build/tables/device-tables/*.svg doc/device-tables/

test: views tables
	$(CARGO) test --release --locked --lib --tests
	status=0; signoff run signoff/vreg.toml || status=$$?; \
	echo "open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

clean:
	rm -rf build target
