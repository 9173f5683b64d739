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

The figures below come from one clean-clone run of `make test` (every bench at tt, ss and ff on
schematics with estimated wire loads; nothing is drawn yet). Each figure names its bench. Rows that
are not met, and parts not built, are listed with their reasons in `signoff/pending`.

The table gives each row that the run measured, with its corners. A dash means that the bench
stopped before the figure, for the reason that `signoff/pending` gives.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock_tt, lock: edge error pp, last 16 cycles | 20 ps | 0.41 ps | - | - | loop, transistors |
| lock_count: cycles with a wrong ph2 count | 0 | 0 | - | - | loop, transistors |
| lock_correction: residual 10 cycles after a 30 ps step | 50 % | 0.39 % | - | - | loop, transistors |
| ref_spur: worst of ph0..ph7 | -35 dBc | -22.1 dBc (ph4), not met | - | - | loop, transistors |
| power: both supplies, 40 fF a phase | 40 mW | 24.9 mW | | | loop, transistors |
| lock_range at 2.0, 2.25, 2.5 GHz | 10 MHz | 14.2, 14.1, 13.4 MHz | 9.0, 8.3, 6.8 MHz, not met | 19.5, 18.1, 18.4 MHz | gamma, schematic |
| band_low, band_high | 1.9, 2.6 GHz | - | 1.27, 2.76 GHz | - | blocks, schematic |
| band_overlap | 33.4 % | - | 32.84 %, not met | - | blocks, schematic |
| lv_stress | 1.26 V | - | 1.40 V, not met | - | blocks, schematic |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic, model |

At tt the loop bench presets band 2 and code 37, which puts the ring 13.2 ps a reference cycle
slow on the restoring side of the phase response (3.3 to 37.9 ps at tt), places the first
reference edge 30 ps early, and holds it with the pump off: the first error of 30.3 ps settles to
-0.87 ps. The whole-loop deck costs 2647 s of CPU at tt. The mean correction of 13.2 ps a cycle
is also what sets the reference spur at -32 dBc on most phases; ph4's -22.1 dBc is not yet
explained. At ff the loop bench reached its 100-minute limit. The tt lock range comes from
`make gamma CORNER=tt` on the landed bench (1119 s of CPU), the
ss and ff figures from the clean-clone run; ten attempts at ss are recorded in
`doc/attempts/lock_range.rst`.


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
