# fluxsd benches, tests and sign-off

CONFIG := signoff/fluxsd.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
BENCHES := convert settle stability startup decision edges int2_block

.PHONY: setup test signoff tables $(BENCHES) review trim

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
REVIEW := build/review

review: setup
	$(SIM) convert --corner ss_cold --at vin_cm=0.1 --out $(REVIEW)/convert_low_cm
	$(SIM) convert --corner ff_hot --at vin_cm=0.45 --out $(REVIEW)/convert_high_cm
	$(SIM) settle --corner ss_hot,ss_cold --out $(REVIEW)/settle
	$(SIM) stability --corner ss_hot --at ota1_swing=0.123 --out $(REVIEW)/ota1_high
	$(SIM) stability --corner ss_hot --at ota1_swing=-0.123 --out $(REVIEW)/ota1_low
	$(SIM) decision --corner ss_cold --out $(REVIEW)/decision
	$(SIM) edges --corner ff_hot --out $(REVIEW)/edges

# offset trim at both end codes and at one code of each sign with zero input, and gain trim
# at one code of each sign at +0.25 of full scale, typical corner
TRIM_RUNS := vin_diff=0,ofs_5=1 vin_diff=0,ofs_5=0,ofs_4=1 vin_diff=0,ofs_5=1,ofs_4=1 \
    vin_diff=0,ofs_5=0,ofs_4=1,ofs_3=1,ofs_2=1,ofs_1=1,ofs_0=1 \
    vin_diff=0,ofs_5=1,ofs_4=1,ofs_3=1,ofs_2=1,ofs_1=1,ofs_0=1 \
    gain_4=1,gain_3=1 gain_4=0,gain_3=1

trim: setup
	for code in $(TRIM_RUNS); do \
	    $(SIM) convert --corner tt $$(echo $$code | sed 's/,/ --at /g; s/^/--at /') \
	        --out $(REVIEW)/trim_$$(echo $$code | tr ',=' '__') & \
	done; wait
