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

The figures below come from one clean-clone run of `make test` started at 08:58 on 2026-12-21
(every bench at tt, ss and ff on schematics with estimated wire loads; nothing is drawn yet), unless
a row names another run. Each figure names its bench. Rows that are not met, and parts not built,
are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock_tt, lock: edge error pp, last 16 cycles | 20 ps | 0.53 ps | 1.73 ps | not seen (*) | loop, transistors |
| lock_count: cycles with a wrong ph2 count | 0 | 0 | 0 | not seen (*) | loop, transistors |
| lock_correction: residual 10 cycles after a 30 ps step | 50 % | 0.23 % | 3.40 % | not seen (*) | loop, transistors |
| ref_spur: worst of ph0..ph7 | -35 dBc | not seen (*) | -20.4 dBc (ph4), not met | not seen (*) | loop, transistors |
| model_agreement | 20 % | 40.4 %, not met | 32.7 %, not met | not seen (*) | loop, model against transistors |
| power: both supplies, 40 fF a phase | 40 mW | 24.9 mW | | | loop, transistors |
| lock_range at 2.0, 2.25, 2.5 GHz | 10 MHz | 14.4, 13.8, 13.2 MHz | 8.8, 7.9, 7.0 MHz, not met | 18.9, 17.9, 18.2 MHz | gamma, schematic |
| band_low, band_high | 1.9, 2.6 GHz | 1.53, 3.31 GHz (**) | 1.29, 2.75 GHz (**) | 1.83, 3.95 GHz (**) | blocks, schematic |
| band_overlap | 33.4 % | 42.3 % (**) | 34.5 % (**) | 47.6 % (**) | blocks, schematic |
| lv_stress | 1.26 V | 1.49 V (**), not met | 1.39 V (**), not met | 1.61 V (**), not met | blocks, schematic |
| lock_time at 2.0, 2.25, 2.5 GHz | 10 us | | 8.96, 8.77, 8.84 us (***) | | model |
| settle | 20 ps | timed out | timed out | timed out | settle |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic, model |

(*) the clean-clone run was still in its ff loop deck, and the tt spur lines were not yet all
printed, when this was written; at tt the loop lost 25 phase edges. (**) printed by the clean-clone run's blocks bench before it stopped, so signoff took no figure
from it: at tt in the model inputs' phase-response probe, at ss and ff on its 45-minute limit while
the model inputs ran. (***) `peglock-model blocks tests/cases/model/ss`, on inputs
measured by the blocks bench and the model-inputs script at ss.

The loop bench presets band and code from its own ring tune and a short trial of the whole-loop
deck, places the first reference edge 30 ps early and holds the loop with the pump off. At ss the
re-spun DAC (its major-carry glitch cut from 14.4 to 0.085 code-cycles, DAC glitch bench) lets the
ring hold lock at code 65, where the first DAC slid it half a ring period. The phase that the pulse
squeezes loses an edge each reference cycle (ph4, 24 missing edges at ss), which sets the spur; a
buffer with a differential input is built and not yet in the product. The model, fed with the
loop bench's own phase response and state, differs from the transistors mostly in the first cycle,
where the pulse generator's first pulse after the preset comes some 33 ps late. Loop deck CPU: 1875 s at ss, 3755 s at tt, and over 55 minutes at ff.
CI time: over 97 minutes (the run was still in its loop decks).

![lock transient at tt](doc/plots/lock_transient.png)

The lock transient is made by `doc/plots/lock_transient.sh` from the tt run of the loop bench, and
the phase response plot `doc/plots/gamma.png` by `doc/plots/gamma.sh` from a gamma bench run.

## 2 Use

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`:

    make loop          # whole loop on transistors at tt (CORNER=ss or ff for the others)
    make test          # builds everything, runs the unit tests and the whole sign-off

Other targets run one bench or tool at a time, at the corner that `CORNER` names (tt, ss or ff).

| target | what it runs |
|---|---|
| `make gamma` | the ring's phase response to the injection pulse at each rate, and the lock range |
| `make settle` | the settling run: fitted behavioural ring, transistor pulse path and pump, whole logic |
| `make model RATE=2.25G STEP=phase` | the C++ loop model around the Verilated logic (also STEP=frequency) |
| `make logic-reset` | the Icarus reset test of the logic |
| `make dac-glitch` | the DAC's charge into ctl at code toggles (64, 32 and 37), in code-cycles |
| `make model-inputs` | phase responses at each rate and drift slopes, then the model, in a folder holding a blocks run |
| `make crossings` | the blocks bench at slow and cold, fast and hot at low supply, and passives against transistors |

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
| logic/ | synthesisable SystemVerilog, the d_cosim wrappers, register map in doc/registers.rst |
| benches/ | command benches for signoff, their decks, and a behavioural loop kept as a design aid |
| measure/ | C++ measurements of ngspice output (edges, lock error, spur, phase response, counts, step), with ctest tests |
| model/ | the event-driven C++ loop model around the Verilated logic, and the logic bench |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review, design failures, plots |
| tests/cases/ | test inputs written by the project |
| tests/logic/, tests/faults/ | the reset test, and the planted faults that the sign-off applies to a copy |
