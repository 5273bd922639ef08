# ---------------------------------------------------------------------------
# Makefile : build, characterise and test oblique-trace
# ---------------------------------------------------------------------------

CARGO  ?= cargo
BINARY := target/release/oblique-trace
JOBS   ?= all

.PHONY: build models ci-models draws test

build:
	$(CARGO) build --release --locked

models: build
	$(BINARY) characterise --config config/default.toml
	$(BINARY) check models/sky130_gpio.ibs
	$(BINARY) check models/sky130_gpio_m55.ibs
	$(BINARY) pad --corner tt --netlist build/extracted/sky130_fd_io__top_gpiov2.spice > build/pad_reduced.out
	$(BINARY) pad --corner tt --netlist build/extracted/sky130_fd_io__top_gpiov2.full.spice > build/pad_full.out
	signoff sim signoff/gpio_layout.toml pad --corner tt > build/pad_signoff.out 2>&1
	cat build/pad_reduced.out build/pad_full.out build/pad_signoff.out
	signoff run signoff/gpio.toml --only spec -D ibs=models/sky130_gpio.ibs -D ibs_m55=models/sky130_gpio_m55.ibs -D ibs_rank=models/sky130_gpio.ibs -D nets=all 2>&1 | tee build/signoff_models.out
	grep -hv '^job ' build/signoff/gpio/spec/playback/*/command.log > build/playback_models.log
	tail -n 1 build/signoff_models.out | grep -q '^SIGNOFF PARTIAL'

# the nets of the review draws on the CI sample's files, one seed after the
# other: a draw is a score that gates nothing, so the target prints the
# bench's lines and the verdict and fails only when a bench leaves no log
DRAWS := $(sort $(wildcard tests/cases/draws/seed_*.toml))

draws: build
	@for nets in $(DRAWS); do \
	    seed=$$(basename $$nets .toml); \
	    echo "draws: $$seed"; \
	    signoff run signoff/gpio.toml --only spec -D nets_file=$$nets -D nets=ci -D jobs=$(JOBS) > build/signoff_draws_$$seed.out 2>&1 || true; \
	    grep -hv '^job ' build/signoff/gpio/spec/playback/*/command.log > build/playback_draws_$$seed.log || exit 1; \
	    cat build/playback_draws_$$seed.log; \
	    tail -n 1 build/signoff_draws_$$seed.out; \
	done

ci-models: build
	$(BINARY) characterise --config config/ci.toml --jobs $(JOBS)

test: build
	$(CARGO) test --release --locked
	$(MAKE) ci-models
	$(BINARY) check build/models/sky130_gpio.ibs
	$(BINARY) check build/models/sky130_gpio_m55.ibs
	$(BINARY) check build/models/sky130_gpio_rank.ibs
	$(BINARY) pending signoff/pending
	signoff run signoff/gpio.toml -D jobs=$(JOBS) 2>&1 | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -q '^SIGNOFF PASS'
