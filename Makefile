CARGO ?= cargo
PYTHON ?= python3
WORDS ?= 8
BIN := target/release/doorport-tiler

.PHONY: all views test unit snm signoff FORCE

all: views

views: $(BIN)
	$(BIN) regfile --words $(WORDS) --out build

$(BIN): FORCE
	$(CARGO) build --release --locked

test: unit views snm signoff

unit:
	$(CARGO) test --release --locked

snm:
	$(PYTHON) -m unittest discover -s tests -p '*_test.py'

signoff: views
	signoff run signoff/regfile.toml
