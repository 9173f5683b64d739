# peglock

peglock is an eight-phase receive clock for a four-lane serial-link PHY in IHP SG13G2. A ring of
four differential CML stages (npn13G2 pairs, rppd loads) runs at 2.0, 2.25 or 2.5 GHz, 16, 18 or
20 times a 125 MHz reference, and feeds the quarter-rate data and edge samplers through eight
buffers. Once per reference cycle a short pulse closes an sg13_hv PMOS switch across the first
stage's differential output (subharmonic pulse injection), which resets the phase error that
supply ripple builds in the ring. A hybrid PLL keeps the ring's natural frequency on target: a
charge pump is the proportional path, and the logic turns early/late decisions into a 7-bit DAC
current for the integral path. With injection on, the pump is off and the integral path tracks
drift alone.

```
 ref 125 MHz ──┬───────────────────────────► pulsegen ──(0/1.8 V pulse)──────────┐
               │                                ▲ inj_en, width, fine delay      │
               │        ┌────── dac (7 bit) ◄── code ──┐                         ▼
               ▼        ▼                              │     ring: 4 CML stages, bank, switch
          pfd + early ──up/dn──► cp ──► ctl ───────────┼──────────►  │ p0..p3, n0..n3
               ▲          └──early──► logic (125 MHz) ─┘             ▼
               │                           ▲ band, rate, align   8 buffers ──► ph0..ph7
               └──── div ◄──── divider: TSPC /2, three 2/3 cells, retime ◄──────┘
```

## 1 Results

The figures below come from the clean-clone run of .ci/run on commit e6f7154 (`make test`, alone
on an 8-core machine with an empty HOME), on schematics (nothing is drawn yet). The ring, pulse
generator, DAC, divider and reference input carry estimated wire loads, and the bias, pump, PFD and
the divider's cells do not yet. Each figure names its bench. Rows that are not met, and parts not
built, are listed with their reasons in `signoff/pending`, and the attempts at the rows still
missed are recorded in `doc/attempts/`.

The table gives each row at the three corners.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock_tt, lock: edge error pp, last 16 cycles | 20 ps | 0.98 ps | 5.18 ps | 3.56 ps | loop, transistors |
| lock_count: cycles with a wrong ph2 count | 0 | 0 | 0 | 0 | loop, transistors |
| lock_edges: rising edges missing on ph0..ph7 | 0 | 0 | 0 | 0 | loop, transistors |
| lock_flag (project row): flag risen from a counted window and held | risen | risen | risen | risen | loop, transistors |
| lock_correction: residual 10 cycles after a 30 ps step | 50 % | 0.97 % | 19.74 % | 6.75 % | loop, transistors |
| ref_spur: worst of ph0..ph7 | -35 dBc | -32.9 dBc, not met | -26.8 dBc, not met | -43.1 dBc | loop, transistors |
| edge_jitter (stretch): every edge of every phase, pp | 10 ps | 12.4 ps | 24.8 ps | 16.9 ps | loop, transistors |
| model_agreement | 20 % | 11.90 % | 10.68 % | 13.36 % | loop, event-driven model against transistors |
| power: both supplies, 40 fF a phase | 40 mW | 32.3 mW | | | loop, transistors |
| band_low, band_high | 1.9, 2.6 GHz | 1.53, 3.31 GHz | 1.29, 2.76 GHz | 1.84, 3.96 GHz | tune, schematic |
| band_overlap | 33.4 % | 41.74 % | 34.44 % | 48.02 % | tune, schematic |
| lock_time at 2.0, 2.25, 2.5 GHz | 10 us | 7.43, 6.92, 7.24 us | 7.59, 9.54, 7.49 us | 7.14, 6.31, 6.47 us | blocks, model |
| bandwidth_min, bandwidth_max at the three rates | 3.2 to 4.8 MHz | 4.32, 4.84, 5.36 MHz, not met | 4.30, 3.185, 3.47 MHz, not met | 5.34, 4.39, 4.98 MHz, not met | blocks, model |
| drift_hold: lock losses in the drift run | 0 | 6, not met | 7, not met | 3, not met | blocks, model |
| settle: edge error pp after settling from 200 ps | 20 ps | 5.29 ps | 5.46 ps | 6.77 ps | settle, fitted ring |
| lock_range at 2.0, 2.25, 2.5 GHz | 10 MHz | 14.13, 13.67, 13.53 MHz | 8.92, 7.68, 6.68 MHz, not met | 18.77, 18.00, 17.91 MHz | gamma, schematic |
| lv_stress (lv_stress_hot at ff, 125 C) | 1.26 V | 1.52 V, not met | 1.43 V, not met | 1.57 V (1.51 V), not met | stress, schematic |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic, model |

A second configuration, `signoff/crossings.toml`, runs the whole top free-running at slow
transistors, -40 C and both supplies 5 % low (corner ss_cold), at band 2, code 0 with /18 and at
band 1, code 14 with /20, and counts the rising edges of every phase and of div against the ring's
own cycles. Its four rows (phase_edges_18, phase_edges_20, div_count_18, div_count_20, each at
most 0 errors) gave 0 at both rates, and `signoff run signoff/crossings.toml` ended SIGNOFF PASS.

The phase buffer takes the ring through input followers into an npn pair, AC-coupled and biased
from one shared node, which limits the swing before the level shift and the CMOS stage. The pair
compares the two outputs, so the common-mode kick of the pulse no longer costs the squeezed phase
its edge. Every phase still carries the sawtooth of the operating correction, which sets the spur
at tt and ss. The divider's phase select is a tree of gated-inverter muxes. The loop bench presets
band and code from its own ring tune and a short trial of the whole-loop deck, places the first
reference edge 30 ps early and holds the loop with the pump off. The logic in the deck is the
product's own (peglock_logic through d_cosim, its outputs through kit buffers), entered in
tracking by a calibration restore written on its register bus, with the lock window set to 16
cycles, and the restored fraction is trimmed from the deck's own settling. The bench runs its
decks with the ring stage's npn devices off self-heating (failure note 70). The model's figure
comes from `peglock-model deck`, which runs the event-driven loop from the state that the deck
measured at its first edge.

CPU of each bench a corner in that run (tt, ss, ff): loop 1659, 1701, 2035 s; settle 1395, 1082,
1579 s; blocks 554, 589, 762 s; tune 124, 137, 182 s; stress 372, 332, 409 s and 305 s at ff and
125 C; gamma 258, 278, 336 s; phases 216 and 217 s at ss_cold. The faults' reruns took 354 s (tune)
and 1533 s (blocks). The benches printed 16411 s of CPU in all over 27 bench runs, and the run
took 3108 s to its end: SIGNOFF PASS for crossings, and SIGNOFF OPEN for peglock with every miss in
`signoff/pending`.

![lock transient at tt](doc/plots/lock_transient.png)

The lock transient is made by `doc/plots/lock_transient.sh` from the tt loop bench of the clean-clone
run of .ci/run started 02:32 on 2026-12-21, before the pulse generator's re-spin, not from the run
above, and it is not yet renewed. The phase response plot `doc/plots/gamma.png` is made by
`doc/plots/gamma.sh` from a run of `make gamma CORNER=ss` made before that re-spin.

## 2 Use

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`:

    make loop          # whole loop on transistors at tt (CORNER=ss or ff for the others)
    make test          # builds everything, runs the unit tests and the whole sign-off

Other targets run one bench or tool at a time, at the corner that `CORNER` names (tt, ss or ff).

| target | what it runs |
|---|---|
| `make tune` | the ring's frequency over every band and DAC code, and the band rows |
| `make gamma` | the ring's phase response to the injection pulse at each rate, and the lock range |
| `make stress` | lv device stress through supply ramps with the bias off and in operation |
| `make settle` | the settling run: fitted behavioural ring, transistor pulse path and pump, whole logic |
| `make model RATE=2.25G STEP=phase` | the C++ loop model around the Verilated logic (also STEP=frequency) |
| `make logic-reset` | the Icarus reset test of the logic |
| `make dac-glitch` | the DAC's charge into ctl at code toggles (64, 32 and 37), in code-cycles |
| `make model-inputs` | phase responses at each rate and drift slopes, then the model, in a folder holding a blocks run |
| `build/cmake/model/peglock-model deck DIR` | the model on a loop run's step from the state that the run measured, DIR being the `model/` folder of a loop bench run |
| `make crossings` | the tune, blocks and stress benches at slow and cold, fast and hot at low supply, and passives against transistors |

`make test` is the test command of the project and the one that CI runs. It builds the C++
measurements and the logic's d_cosim object, runs ctest, then `signoff run` on every configuration
in `signoff/`, and prints `signoff/pending`.

The project needs the sign-off command `signoff`, which is installed on the design machines and is
not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending` with its reason.

Other tools used: ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Yosys,
CMake and a C++17 compiler. `make plots` needs gnuplot (`apt-get install gnuplot-nox`).

## 3 Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top `peglock.sp` |
| logic/ | synthesisable SystemVerilog, the d_cosim wrapper, register map in doc/registers.rst |
| benches/ | command benches for signoff, their decks, and the behavioural ring, buffers and divider of the settling run |
| measure/ | C++ measurements of ngspice output (edges, lock error, spur, phase response, counts, step), with ctest tests |
| model/ | the event-driven C++ loop model around the Verilated logic, and the logic bench |
| signoff/ | the locked limits, the project's configurations (peglock.toml, crossings.toml) and the pending list |
| doc/ | design review, design failures, attempt records of the rows still missed, plots |
| tests/cases/ | test inputs written by the project |
| tests/logic/, tests/faults/ | the reset test, and the planted faults that the sign-off applies to a copy |
