PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jeweleye.toml
CORNER ?= tt
RUN ?= build/signoff/jeweleye.sim.lane/spec/lane/tt

.PHONY: all setup channel rtl test lane lane-settings model boost-codes eye model-plots startup pi pi-fit demux demux-deck ckdelay dac extract crossed logic lint cdr-delay-fault signoff check clean

all: channel rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CHANNEL SPICE VIEWS
channel: build/channel/channel_long.sp

build/channel/channel_long.sp: jeweleye/channel.py
	OMP_NUM_THREADS=1 $(PYTHON) -m jeweleye.channel --spice build/channel

# RTL
rtl:
	$(MAKE) -C benches/cosim

test: setup all
	$(PYTHON) -m pytest -q tests

# LOGIC
LOGIC_RTL := rtl/rx_logic.sv rtl/word_2to1.sv rtl/pi_decode.sv rtl/cdr_mm.sv rtl/seq.sv rtl/prbs7_chk.sv rtl/regs.sv

logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

lint:
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_RTL)
	mkdir -p build/lint
	cd build/lint && yosys -q -p "read_slang $(addprefix ../../,$(LOGIC_RTL)); synth -top rx_logic"

# TYPICAL LANE
lane: setup all
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# STATISTICAL MODEL AT ONE CORNER
model: setup all
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# Lock, training and words at other boost codes of each mode, on a model bench run's corner data.
MODEL_RUN ?= build/signoff/jeweleye.sim.model/spec/model/$(CORNER)
boost-codes: all
	$(PYTHON) -m jeweleye.model --boost-codes $(MODEL_RUN)

# Short lane with fixed mid codes under the first and the current simulator settings, clock edges and decisions compared.
lane-settings: all
	$(SIGNOFF) sim $(CONFIG) lane_settings --corner tt

eye:
	$(PYTHON) doc/plot_eye.py $(RUN) doc/eye_tt_long.png

# Bathtubs and the acquisition trace from a model bench run.
model-plots:
	$(PYTHON) doc/plot_model.py $(RUN) doc

# DESIGN BENCHES
startup demux pi dac extract ckdelay: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Rewrites benches/demux.sp from its generator.
demux-deck:
	$(PYTHON) benches/demux_gen.py

# Refits the pi unit weights at clk over the three corners and writes them into circuits/pi.sp.
# The input bench is the quickest signoff run at a corner, and the lines above the cell include
# of its deck are that corner's model header.
PI_CORNERS := tt ss_hot ff_cold
pi-fit: all
	mkdir -p build/pi_fit
	for corner in $(PI_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) input --corner $$corner --samples 0 > /dev/null && \
		sed '/^\.include cells\.spice/,$$d' build/signoff/jeweleye.sim.input/spec/input/$$corner/run.sp \
			> build/pi_fit/$$corner.spice || exit 1; \
	done
	$(PYTHON) benches/pi_fit.py --rounds 1 --write $(foreach corner,$(PI_CORNERS),--header $(corner)=build/pi_fit/$(corner).spice)

# CROSSED CORNERS
# CI never runs these. The recorded slicer runs used SAMPLES=5.
crossed: all
	$(if $(BENCH),,$(error BENCH is not set))
	$(SIGNOFF) sim corners/crossed.toml $(BENCH) --corner $(CORNER) -j 1 $(if $(SAMPLES),--samples $(SAMPLES))

# LOOP DELAY FAULT
# The model bench on a copy with one more word of loop delay in cdr_mm. It moves timing_margin_long
# without failing it, so it is a recorded run and not a [[fault]] of the configuration.
FAULT_COPY := build/faults/cdr_loop_delay
cdr-delay-fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/cdr_loop_delay.patch
	$(MAKE) -C $(FAULT_COPY) model CORNER=$(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

check:
	bash .ci/run

clean:
	rm -rf build
