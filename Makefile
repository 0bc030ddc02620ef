PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jeweleye.toml
CORNER ?= tt
RUN ?= build/signoff/jeweleye.sim.lane/spec/lane/tt

.PHONY: all setup channel rtl test lane codes eye startup pi demux extract signoff check clean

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

# TYPICAL LANE
lane: setup all
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# Searches trims, dlev and the pi code on the typical lane and rewrites benches/lane_codes.json.
codes: all
	$(SIGNOFF) sim $(CONFIG) codes --corner tt

eye:
	$(PYTHON) doc/plot_eye.py $(RUN) doc/eye_tt_long.png

# DESIGN BENCHES
startup demux pi extract: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

check:
	bash .ci/run

clean:
	rm -rf build
