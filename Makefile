# ---------------------------------------------------------------- Makefile  peglock build, benches and sign-off

SHELL    := /bin/bash
BUILD    := build
CORNER   ?= tt
CORNERS  := $(shell sed -n 's/^name = "\(..\)"$$/\1/p' signoff/peglock.limits.toml | head -3 | xargs)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC    := logic/peglock_logic.sv logic/peglock_regs.sv logic/peglock_reference.sv \
            logic/peglock_counter.sv logic/peglock_lock.sv logic/peglock_sequencer.sv \
            logic/peglock_integral.sv logic/peglock_logic_cosim.sv
COSIM    := $(BUILD)/logic/peglock_logic_cosim.so

.PHONY: all build measure logic logic-reset test unit signoff pending loop settle gamma tune stress model model-inputs bringup \
        ring-gds plots check-corner clean crossings

all: build

build: measure logic

# ---------------------------------------------------------------- C++ measurements
# A build folder copied from another checkout is configured afresh, because CMake refuses it.
measure:
	@grep -qs "^CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)$$" $(BUILD)/cmake/CMakeCache.txt || rm -rf $(BUILD)/cmake
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j 4

# ---------------------------------------------------------------- logic for d_cosim
logic: $(COSIM)

# vlnggen names its output .so for a .sv source and exits 0 when Verilator fails
$(COSIM): $(LOGIC)
	mkdir -p $(BUILD)/logic
	cp $(LOGIC) $(BUILD)/logic/
	cd $(BUILD)/logic && rm -rf .so _obj_dir peglock_logic_cosim.so && \
	  ngspice vlnggen peglock_logic_cosim.sv > vlnggen.log 2>&1 && mv .so peglock_logic_cosim.so || \
	  { tail -20 vlnggen.log; echo "vlnggen failed"; exit 1; }
	test -f $(COSIM)

# ---------------------------------------------------------------- Icarus reset test of the logic
logic-reset:
	tests/logic/reset.sh

# ---------------------------------------------------------------- tests and sign-off
# The pending list is printed whatever the sign-off gave, and the sign-off's failure is kept.
test: build unit
	@status=0; $(MAKE) -s signoff || status=$$?; $(MAKE) -s pending; exit $$status

unit: measure
	ctest --test-dir $(BUILD)/cmake --output-on-failure

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(nothing pending)"

# ---------------------------------------------------------------- benches at one corner
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2;; esac

loop: check-corner build
	signoff sim signoff/peglock.toml loop --corner $(CORNER)

settle: check-corner build
	signoff sim signoff/peglock.toml settle --corner $(CORNER)

gamma: check-corner build
	signoff sim signoff/peglock.toml gamma --corner $(CORNER)

tune: check-corner build
	signoff sim signoff/peglock.toml tune --corner $(CORNER)

stress: check-corner build
	signoff sim signoff/peglock.toml stress --corner $(CORNER)

# The glitch bench runs through signoff with a configuration made here, which adds the bench
# to the project's, so that the corner's header and netlist are signoff's own.
.PHONY: dac-glitch
dac-glitch: check-corner
	mkdir -p $(BUILD)/dac_glitch/$(CORNER)
	printf '%s\n' '# made by make dac-glitch' 'include = "signoff/peglock.toml"' '[[bench]]' \
	  'name = "dac_glitch"' 'command = "benches/dac_glitch.sh $(BUILD)/dac_glitch/$(CORNER)"' \
	  'cell = ["bias", "ring", "dac"]' 'minutes = 20' > $(BUILD)/dac_glitch/dac_glitch.toml
	signoff sim $(BUILD)/dac_glitch/dac_glitch.toml dac_glitch --corner $(CORNER)

# The divider and its counting clock at the ring's top frequency, through a configuration made
# here as for the glitch bench.
.PHONY: divider-top
divider-top: check-corner build
	mkdir -p $(BUILD)/divider_top/$(CORNER)
	printf '%s\n' '# made by make divider-top' 'include = "signoff/peglock.toml"' '[[bench]]' \
	  'name = "divider_top"' 'command = "benches/divider_top.sh"' \
	  'cell = ["bias", "ring", "buffer", "divider", "pfd", "dac"]' 'minutes = 20' > $(BUILD)/divider_top/divider_top.toml
	signoff sim $(BUILD)/divider_top/divider_top.toml divider_top --corner $(CORNER)

# ---------------------------------------------------------------- crossings
# The short benches (tune, blocks, stress) at the corners between the signed-off ones: slow and
# cold, fast and hot at low supply, and passives against transistors. A configuration made here
# adds the corners to the project's; each run's log stays in build/crossings.
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES := tune blocks stress

.PHONY: crossings $(BUILD)/crossings/crossings.toml
crossings: build $(BUILD)/crossings/crossings.toml
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=$(BUILD)/crossings/$$corner.$$bench.log; \
	  signoff sim $(BUILD)/crossings/crossings.toml $$bench --corner $$corner > $$log 2>&1 || status=1; \
	  echo "---------------------------------------------------------------- $$corner $$bench"; tail -n 60 $$log; \
	done; done; exit $$status

$(BUILD)/crossings/crossings.toml:
	mkdir -p $(BUILD)/crossings
	printf '%s\n' '# made by make crossings' 'include = "signoff/peglock.toml"' \
	  '[[corner]]' 'name = "ss_cold"' 'process = "ss"' 'vdd = 1.71' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vdig = 1.14}' \
	  '[[corner]]' 'name = "ff_hot_low"' 'process = "ff"' 'vdd = 1.71' 'temp = 125' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vdig = 1.14}' \
	  '[[corner]]' 'name = "ss_fast_passives"' 'process = "ss"' 'vdd = 1.71' 'temp = 125' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "wcs"' 'params = {vdig = 1.14}' \
	  '[[corner]]' 'name = "ff_slow_passives"' 'process = "ff"' 'vdd = 1.89' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "bcs"' 'params = {vdig = 1.26}' > $@

# ---------------------------------------------------------------- loop model
RATE     ?= 2.5G
STEP     ?= phase
PARAMS   ?= tests/cases/model/tt

model: measure
	$(BUILD)/cmake/model/peglock-model run $(PARAMS) --rate $(RATE) --step $(STEP)

# Phase responses and drift slopes at one corner, then the model, in a folder that holds a blocks
# run's ring_tune.txt, blocks.txt, header.spice and cells.spice
model-inputs: check-corner build
	@test -d $(BUILD)/model_inputs/$(CORNER) || \
	  { echo "$(BUILD)/model_inputs/$(CORNER) is missing: copy a blocks run at $(CORNER) there"; exit 1; }
	benches/model_inputs.sh $(BUILD)/model_inputs/$(CORNER) $(CORNER)

bringup ring-gds:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

plots: build
	$(MAKE) -s -C doc/plots

clean:
	rm -rf $(BUILD)
