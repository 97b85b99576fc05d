CARGO ?= cargo
PYTHON ?= python3
WORDS ?= 8
BIN := target/release/doorport-tiler

.PHONY: all views test unit snm smoke signoff signoff-block depths FORCE

all: views

views: $(BIN)
	$(BIN) regfile --words $(WORDS) --out build

$(BIN): FORCE
	$(CARGO) build --release --locked

test: unit views snm smoke signoff

unit:
	$(CARGO) test --release --locked

snm:
	$(PYTHON) -m unittest discover -s tests -p '*_test.py'

# one write and one read of the 8-word block's schematic at tt
smoke: views
	signoff sim signoff/regfile.toml smoke --corner tt --schematic -j 1 --out build/smoke > build/smoke.log 2>&1 || { cat build/smoke.log; exit 1; }
	cat build/smoke.log
	grep -Eq '^smoke tt: (.*, )?errors=0(,|$$)' build/smoke.log
	grep -Eq '^smoke tt: (.*, )?read_ns=[0-9.]+(,|$$)' build/smoke.log

signoff: views
	signoff run signoff/regfile.toml

# the whole sign-off, with the transient benches of the extracted block and their faults; takes hours, not part of test
signoff-block: views
	signoff run signoff/regfile_block.toml --out build/signoff/regfile_block

# every depth the tiler takes, in DRC, LVS and the LEF check; not part of test
DEPTHS ?= 4 5 6 7 8 9 10 11 12 13 14 15 16

depths: $(BIN)
	for words in $(DEPTHS); do \
		$(BIN) regfile --words $$words --out build/depth$$words && \
		signoff run signoff/depths.toml -D words=$$words --only drc,lvs,lef || exit 1; \
	done
