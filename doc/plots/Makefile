# ---------------------------------------------------------------- Makefile  plots of the datasheet
# Reads the waveforms of the last sign-off run; needs gnuplot.

ROOT    := ../..
RUN     := $(ROOT)/build/signoff/peglock/spec/loop/tt
MEASURE := $(ROOT)/build/cmake/measure/peglock-measure

all: lock_transient.png gamma.png

lock_transient.png: lock_transient.sh lock_transient.gp $(RUN)/loop.dat
	./lock_transient.sh $(RUN) $(MEASURE) $@

GAMMA_RUN := $(ROOT)/build/signoff/peglock.sim.gamma/spec/gamma/ss

gamma.png: gamma.sh gamma.gp $(GAMMA_RUN)/gamma_20.txt
	./gamma.sh $(GAMMA_RUN) $@
