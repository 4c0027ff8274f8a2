# fluxsd benches, tests and sign-off

CONFIG := signoff/fluxsd.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
BENCHES := convert settle stability startup recovery edges hold offset trim model decimator flow
BLOCK_BENCHES := decision int2_block
GDS := build/gds/integrator1.gds

.PHONY: setup test signoff gds picture tables crossings accuracy $(BENCHES) $(BLOCK_BENCHES) review trim-codes spectra trim-samples plots \
    poly-flicker

setup: build/.setup

build/.setup: scripts/setup.sh pyproject.toml
	bash scripts/setup.sh
	mkdir -p build && touch $@

test: setup
	$(PYTHON) -m pytest

# the drawn first integrator, which every bench of the modulator simulates extracted
gds: $(GDS)

$(GDS): layout/integrator1.py build/.setup
	$(PYTHON) layout/integrator1.py

picture: $(GDS)
	$(PYTHON) layout/picture.py $(GDS) doc/integrator1_layout.png

$(BENCHES): setup $(GDS)
	$(SIM) $@ --corner $(CORNER)

$(BLOCK_BENCHES): setup $(GDS)
	signoff sim benches/blocks.toml $@ --corner $(CORNER)

signoff: setup $(GDS)
	signoff run $(CONFIG)
	signoff run signoff/integrator1.toml

tables: setup
	$(PYTHON) -m sizing.build

# each block's shortest bench at the crossings of the specification's ranges; results are in doc/design_notes.md
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_cold,ss_hot_lowrc,ff_hot_highrc

crossings: setup $(GDS)
	for bench in stability decision edges hold int2_block trim settle startup; do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench; \
	done

# the conversion at the sign-off step and at half of it: end-of-phase values before the bit
# streams part, and the decoded values
ACCURACY := build/accuracy

accuracy: setup $(GDS)
	$(SIM) convert --corner $(CORNER) --out $(ACCURACY)/step & \
	$(SIM) convert --corner $(CORNER) --at sim_max=5n --out $(ACCURACY)/half & \
	wait
	$(PYTHON) -m fluxsd.accuracy $(ACCURACY)/half/spec/convert/$(CORNER)_sim_max_5n/convert.txt \
	    $(ACCURACY)/step/spec/convert/$(CORNER)/convert.txt

# runs for the design review's findings; results are recorded in doc/design_review.rst
REVIEW := build/review

review: setup $(GDS)
	$(SIM) convert --corner ss_cold --at vin_cm=0.1 --out $(REVIEW)/convert_low_cm
	$(SIM) convert --corner ff_hot --at vin_cm=0.45 --out $(REVIEW)/convert_high_cm
	$(SIM) settle --corner ss_hot,ss_cold --out $(REVIEW)/settle
	$(SIM) stability --corner ss_hot --at ota1_swing=0.123 --out $(REVIEW)/ota1_high
	$(SIM) stability --corner ss_hot --at ota1_swing=-0.123 --out $(REVIEW)/ota1_low
	signoff sim benches/blocks.toml decision --corner ss_cold --out $(REVIEW)/decision
	$(SIM) edges --corner ff_hot --out $(REVIEW)/edges

# offset trim at both end codes and at one code of each sign with zero input, and gain trim
# at one code of each sign at +0.25 of full scale, typical corner
TRIM_RUNS := vin_diff=0,ofs_5=1 vin_diff=0,ofs_5=0,ofs_4=1 vin_diff=0,ofs_5=1,ofs_4=1 \
    vin_diff=0,ofs_5=0,ofs_4=1,ofs_3=1,ofs_2=1,ofs_1=1,ofs_0=1 \
    vin_diff=0,ofs_5=1,ofs_4=1,ofs_3=1,ofs_2=1,ofs_1=1,ofs_0=1 \
    gain_4=1,gain_3=1 gain_4=0,gain_3=1

trim-codes: setup $(GDS)
	for code in $(TRIM_RUNS); do \
	    $(SIM) convert --corner tt $$(echo $$code | sed 's/,/ --at /g; s/^/--at /') \
	        --out $(REVIEW)/trim_$$(echo $$code | tr ',=' '__') & \
	done; wait

# the longer records: full spectra from the model at every corner (2^20 cycles), the trim
# procedure over 20 mismatch samples at every corner, and the datasheet's plots from them
RECORDS := build/records

spectra: setup $(GDS)
	$(SIM) model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at spectrum_cycles=1048576 --out $(RECORDS)/spectra

trim-samples: setup $(GDS)
	for corner in tt ss_cold ss_hot ff_hot; do \
	    $(SIM) model --corner $$corner --samples 20 --out $(RECORDS)/trim_$$corner; \
	done

plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plots.py

# OTA1's noise and the model's SNDR with flicker noise on the degeneration poly, over the
# literature's range of the Hooge parameter and at 100 times its top; the design notes give
# the results under "Flicker noise of the degeneration poly"
poly-flicker: setup $(GDS)
	$(PYTHON) scripts/poly_flicker.py --corner tt,ff_hot --kf x100=4.91e-20
