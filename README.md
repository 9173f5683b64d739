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

The figures below come from one clean-clone run of `.ci/run` (`make test`) started at 05:10 on
2026-12-22, with every bench at tt, ss and ff on schematics (nothing is drawn yet). The ring, pulse
generator, DAC, divider and reference input carry estimated wire loads, and the bias, buffers,
pump, PFD and the divider's cells do not yet. Each figure names its bench. Rows that are not met,
and parts not built, are listed with their reasons in `signoff/pending`, and the attempts at the
rows still missed are recorded in `doc/attempts/`.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock_tt, lock: edge error pp, last 16 cycles | 20 ps | 3.48 ps | 1.71 ps | 2.96 ps | loop, transistors |
| lock_count: cycles with a wrong ph2 count | 0 | 0 | 0 | 0 | loop, transistors |
| lock_flag (project row): flag risen from a counted window and held | risen | cycle 22 | never, not met | cycle 22 | loop, transistors |
| lock_correction: residual 10 cycles after a 30 ps step | 50 % | 2.50 % | 68.07 %, not met | 1.89 % | loop, transistors |
| ref_spur: worst of ph0..ph7 | -35 dBc | -22.5 dBc (ph4), not met | -18.7 dBc (ph4), not met | -28.4 dBc (ph4), not met | loop, transistors |
| edge_jitter (stretch): every edge of every phase, pp | 10 ps | 400 ps (ph4 loses edges) | 400 ps | 73.1 ps | loop, transistors |
| model_agreement | 20 % | 10.47 % | 8.46 % | 26.29 %, not met | loop, event-driven model against transistors |
| power: both supplies, 40 fF a phase | 40 mW | 25.0 mW | | | loop, transistors |
| settle: edge error pp after settling from 200 ps | 20 ps | no value (deck stopped at 606 ns), not met | 11.74 ps | 5.51 ps | settle, fitted ring |
| lock_range at 2.0, 2.25, 2.5 GHz | 10 MHz | 14.18, 13.78, 13.54 MHz | 9.03, 7.98, 6.86 MHz, not met | 18.03, 18.00, 18.25 MHz | gamma, schematic |
| band_low, band_high | 1.9, 2.6 GHz | 1.53, 3.31 GHz | 1.29, 2.75 GHz | 1.83, 3.95 GHz | tune, schematic |
| band_overlap | 33.4 % | 42.26 % | 34.47 % | 47.59 % | tune, schematic |
| lv_stress (lv_stress_hot at ff, 125 C) | 1.26 V | 1.53 V, not met | 1.43 V, not met | 1.60 V (1.49 V), not met | stress, schematic |
| lock_time at 2.0, 2.25, 2.5 GHz | 10 us | 6.72, 7.68, 7.56 us | 8.20, 9.28, 8.00 us | 7.84, 7.49, 6.15 us | blocks, model |
| bandwidth_min, bandwidth_max at the three rates | 3.2 to 4.8 MHz | 4.28, 4.80, 5.24 MHz, not met | 4.43, 3.22, 3.58 MHz | 5.24, 4.25, 4.59 MHz, not met | blocks, model |
| drift_hold: lock losses in the drift run | 0 | 11, not met | 6, not met | 6, not met | blocks, model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic, model |

The loop bench presets band and code from its own ring tune and a short trial of the whole-loop
deck, places the first reference edge 30 ps early and holds the loop with the pump off. The logic
in the deck is the product's own (peglock_logic through d_cosim, its outputs through kit buffers),
entered in tracking by a calibration restore written on its register bus, with the lock window
set to 16 cycles. The restored fraction is trimmed from the deck's own settling error before the
logic loads the restore on its fifth reference edge. The lock flag must rise from a counted window
of cnt and stay high, and the run prints the cycle at which it rose (lock_flag_cycle). The run
lasts 42 reference cycles, two lock windows after the restore. In that run the probe pulsed every
2.8 ns, so at ss the preset aimed the loop 19 ps off, and the trimmed fraction pulled it over only
slowly (doc/attempts/lock_flag.rst). Every clean
phase carries the sawtooth of the operating correction (9.3 ps a reference cycle at tt and 12.2 ps
at ss in the clean-clone run started 23:40 on 2026-12-21), and the phase whose crossing the pulse
squeezes loses (tt) or delays (ss) the edge after each pulse, which sets the spur and the edge
jitter. A buffer with a differential input was tried in development runs, but its netlist is not
committed and it has had no loop run (failure notes 23 and 45). The model's figure comes from
`peglock-model deck`, which runs the event-driven loop from the state that the deck measured at its
first edge. The settling run locks in 5.04 us at ss and 4.60 us at ff, and its deck at tt stopped at
606 ns on a time step too small (failure note 66).

CPU of each bench a corner in that run (tt, ss, ff): loop 2638, 2788, 3232 s; settle no figure
at tt (its deck stopped), 2629, 2856 s; blocks 881, 951, 1328 s; tune 196, 248, 282 s; stress 579,
504, 823 s and 657 s at ff and 125 C; gamma 568, 547, 643 s. The faults' reruns took 688 s (tune)
and 2699 s (blocks). The run caught all three faults and took 4889 s, and the benches printed
25737 s of CPU in all. It ended SIGNOFF FAIL on the settle row at tt alone, which `signoff/pending`
now lists. Every other item that it missed was already on that list (its report.json, read item by
item), and a signoff sim run of the settle bench at tt on commit f227a21 stopped at the same
605.78 ns. No run of .ci/run has been made with the settle row listed.

Since that run, two benches changed (commit ad18ec5, failure note 67), and neither change has had
a run of .ci/run. First, the loop bench's probe now pulses at the loop's 8 ns rhythm. Second, the
settling deck runs the bias's npn devices without self-heating. The figures below come from signoff
sim runs of those two benches at tt, ss and ff, six at once on the machine:

- loop: lock_flag rose at cycle 22 at all three corners.
  - lock_correction: 14.75, 39.92 and 3.79 %.
  - lock error: 2.23, 3.20 and 2.42 ps pp.
  - model_agreement: 7.61, 10.61 and 25.08 % (ff not met).
  - worst spur: -21.5, -19.8 and -27.9 dBc.
  - bench CPU: 2478, 2521 and 2946 s.
- settle: 7.33, 7.74 and 8.09 ps pp, at bench CPU 1965, 2036 and 2628 s.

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
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review, design failures, attempt records of the rows still missed, plots |
| tests/cases/ | test inputs written by the project |
| tests/logic/, tests/faults/ | the reset test, and the planted faults that the sign-off applies to a copy |
