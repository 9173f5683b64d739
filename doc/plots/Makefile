# ---------------------------------------------------------------- Makefile  plots of the datasheet
# Reads the waveforms of the last sign-off run; needs gnuplot.

ROOT    := ../..
RUN     := $(ROOT)/build/signoff/peglock/spec/loop/tt
MEASURE := $(ROOT)/build/cmake/measure/peglock-measure

lock_transient.png: lock_transient.sh lock_transient.gp $(RUN)/loop.dat
	./lock_transient.sh $(RUN) $(MEASURE) $@
