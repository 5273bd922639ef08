# ---------------------------------------------------------------------------
# Makefile : build, characterise and test oblique-trace
# ---------------------------------------------------------------------------

CARGO  ?= cargo
BINARY := target/release/oblique-trace

.PHONY: build models ci-models test

build:
	$(CARGO) build --release --locked

models: build
	$(BINARY) characterise --config config/default.toml
	$(BINARY) check models/sky130_gpio.ibs

ci-models: build
	$(BINARY) characterise --config config/ci.toml

test: build
	$(CARGO) test --release --locked
	$(MAKE) ci-models
	$(BINARY) check build/models/sky130_gpio.ibs
	$(BINARY) pending signoff/pending
	signoff run signoff/gpio.toml 2>&1 | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -q '^SIGNOFF PASS'
