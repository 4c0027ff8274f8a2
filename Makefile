# fluxsd benches, tests and sign-off

CONFIG := signoff/fluxsd.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
BENCHES := convert settle stability startup decision edges

.PHONY: setup test signoff tables $(BENCHES) review

setup: build/.setup

build/.setup: scripts/setup.sh pyproject.toml
	bash scripts/setup.sh
	mkdir -p build && touch $@

test: setup
	$(PYTHON) -m pytest

$(BENCHES): setup
	$(SIM) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

tables: setup
	$(PYTHON) -m sizing.build

# runs for the design review's findings; results are recorded in doc/design_review.rst
review: setup
	$(SIM) convert --corner ss_cold --at vin_cm=0.1
	$(SIM) convert --corner ff_hot --at vin_cm=0.45
	$(SIM) settle --corner ss_hot,ss_cold
	$(SIM) stability --corner ss_hot --at ota1_swing=0.123
	$(SIM) stability --corner ss_hot --at ota1_swing=-0.123
	$(SIM) decision --corner ss_cold
	$(SIM) edges --corner ff_hot
