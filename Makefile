# CHANNEL
SIGNOFF ?= signoff
CONFIG  := signoff/channel.toml

.PHONY: all test stream signoff lock clean

all: sequencer-vvp sequencer-map

include mk/*.mk

# unit tests of the measurement code and the sequencer bench
test: measure-test sequencer-test

# main job: the 33 Mb/s stream at tt, with a plot of the held outputs
stream: all
	$(SIGNOFF) sim $(CONFIG) stream --corner tt
	python3 -m measure plot build/signoff/channel.sim.stream/spec/stream/tt/stream.txt \
	  --out doc/stream_tt.png --signals vdiff_a,vdiff_b

signoff: all
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
