# Lecor

Lecor is an eight-phase 3.2 GHz clock generator IP for a 12.8 Gb/s wireline receiver, on SKY130 at 1.8 V ±5 %
from -40 to 125 °C. An integer-N charge-pump loop multiplies a 100 MHz reference by 32. The oscillator is four
differential LC stages in a ring with phase-shifted capacitive coupling: each stage's coupling pair is driven
from the next stage through a series capacitor and a gate-bias resistor whose high-pass corner at 3.2 GHz leads
by 45°, cancelling the stage's 45° lag, so every stage runs at its own resonance and the ring prefers the
forward mode. Eight CML-to-CMOS buffers give the phases ph0..ph7, 45° (39 ps) apart.

This is the first cut: every analog block in transistors (schematic), the loop locking at the typical corner.
The logic, the loop model, the drawn capacitor array and the logic's flow are not built yet; they stand in
`signoff/pending` with every row not yet met.

```
 ref 100M ─► PFD ─up/dn─► CP ─► LF ─vctrl─► OSC: T0 → T1 → T2 → T3 ─┐  (T3 takes T0 crossed)
             ▲ arm        ▲ cp_en pre cp_code │  ▲ band[3:0] cpl_strong tail_en │
             │            (Icp = V/R_rep)     │  └───────────────────────────────┘
             │                                ▼ 8 tank phases
         div 100M ◄─ DIV ÷2 ÷2 (TSPC) ÷2 ÷2 ÷2 (static) ◄─ ck0     OBUF ×8: CML→CMOS, retimed enable
             │         └─ cnt 400M (÷8 node)                DLOAD ×7 ◄─ ck1..7  └─► ph0..ph7, 20 fF each
             ▼                                  SAMPLER ◄─ ck0..ck3 ─► ord[2:0]
  BIAS: self-biased reference with start-up ─► tails (regeneration, coupling), OBUF, SAMPLER
```

## Results

All figures are from the schematic (no layout is drawn yet), from one whole `signoff run signoff/lecor.toml`
through `.ci/run` in a clean clone (2026-12-20, commit 8adb574; doc/results.md lists every row at every corner).
The project row c2_total was added after that run; its figures are that run's pfdcp figures. Rows marked
*open* stand in `signoff/pending`. The lock at every corner rests on two runs each (bench loop): a settling
run with the transistor detector, pump and filter around an oscillator fitted at the corner (locked within 11,
38 and 17 ps and 0.4 ppm at tt, ss_hot and ff_cold, after 1.3, 2.2 and 1.1 us), and 0.15 us of the whole loop
in transistors from lock with a 0.5 ns phase step (32 cycles in each of ten reference cycles; the error fell
from 627 to 337 ps at tt, 855 to 526 ps at ss_hot, 456 to 76 ps at ff_cold).

| row | limit | tt | ss_hot | ff_cold | run (bench) |
|---|---|---|---|---|---|
| osc_fmin: lowest band's bottom | ≤ 3.12 GHz | 2.916 | 2.757 | 3.096 | osc, -40 and 125 °C, worst |
| osc_fmax: highest band's top | ≥ 3.28 GHz | 3.498 | 3.310 | 3.709 | osc, -40 and 125 °C, worst |
| osc_overlap: adjacent bands | ≥ 20 % | 40.8 | 32.1 | 44.7 | osc, -40 and 125 °C, worst |
| spur: reference spur | ≤ -40 dBc | -86.5 | -86.3 | -78.4 | pfdcp, -40 and 125 °C, worst |
| power: whole loop, loaded buffers | ≤ 60 mW | 52.1 | | | loop, transistor run (tt only) |
| lock_tt, lock: loop locks | = 1 | 1 | 1 | 1 | loop: settling run and transistor run |
| osc_vox (project, DR-7): oxide stress | ≤ 1.95 V at ff_cold | 1.841 | 1.855 | 1.890 | osc, strong coupling, -40 °C |
| startup_forward (project, DR-8) | = 1 | 1 (34 ns) | 1 (94 ns) | 1 (21 ns) | startup: supply ramp, real bias, no .ic, mismatch |
| c2_total (project, DR-3): C2 with the varactors | 1.2-2.2 pF | 1.44-1.51 | 1.62-1.69 | 1.56-1.61 | pfdcp, -40 and 125 °C |
| div_toggle (project, DR-10) | ≥ 3.85 GHz | 4.6 | 4.6 | 4.6 | div (4.6 GHz is the highest frequency tested) |
| sampler_modes, sampler_clock_loss (project) | = 1, = 7 | 1, 7 | 1, 7 | 1, 7 | div |
| arm_wrong_way (project, DR-6) | = 0 | 0 | 0 | 30 | arm (*open* at ff_cold) |
| bw, pm, jitter, coldstart, model_agree | | | | | *open*: the model is not built |
| spacing, min_pulse | | | | | *open*: phases and outen benches not built |
| logic and flow rows | | | | | *open*: the logic is not built |

Own figures, not rows (schematic): Kvco at the lock point 60-81 MHz/V (plan 65-85; 60 at tt 125 °C), the
varactors' load on vctrl 0.59-0.85 pF, C2 in total 1.44-1.69 pF (plan 1.5), Icp·R 4.48-4.98 V (plan 4.8 ±8 %),
UP/DN match within 4.4 %, detector reset pulse 159-249 ps; buffer delay 109-168 ps (budget 40 ps, missed), 2.4-3.0
mW a buffer. Figures from the oscillator, pfdcp and div benches of the same sign-off run; see doc/results.md.

Random jitter and phase noise are not given yet: they will be estimates from the model (impulse sensitivity and
`.noise`), never figures from a noiseless transient.

## Commands

    make loop    # the loop bench at tt through `signoff sim`: its figures, and doc/plots/lock_tt.png
    make test    # unit tests, then `signoff run` whole on every configuration in signoff/, then signoff/pending

`make osc` runs the oscillator bench at tt and draws doc/plots/tuning_tt.png. Each target makes its own Python
environment (.venv: numpy, scipy, matplotlib, pytest, cocotb) on a fresh machine; ngspice 45 and the SKY130 kit
under `PDK_ROOT` must be installed.

The project needs the sign-off command `signoff` (on PATH). It judges what the project builds; the project
writes no check of its own for what it checks. **Only a last line of `SIGNOFF PASS` is signed off.** Until
then `make test` ends in `SIGNOFF OPEN` (everything that fails is on the pending list) or fails.

## Layout of the repository

| folder | what |
|---|---|
| analog/ | one leaf cell a file (hand-written SPICE, sizes explained beside the devices); `lecor_osc.spice` and `lecor_pll.spice` are the levels above |
| benches/ | the bench scripts (plain ngspice decks written around the corner's models and cells), their measurement code, and behavioural stand-ins used only by benches |
| signoff/ | `lecor.limits.toml` (the specification's rows, locked), `lecor.toml` (cells, benches, project rows, faults), `pending` |
| tests/ | unit tests of the measurement code; `faults/` planted design slips (patches) |
| doc/ | design notes, the review table, the logic's rules, results, plots |

## Documents

- doc/design-notes.md: each design failure met (cause, fix), and the loop bench's speed and form.
- doc/design_review.rst: the review table (DR-1 to DR-10, the second reading's cases 1 to 6, SR-1 to SR-5).
- doc/logic.md: the rules the logic is to be built to.
- doc/results.md: the figures of the last sign-off run.
