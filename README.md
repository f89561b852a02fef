# Lecor

Lecor is an eight-phase 3.2 GHz clock generator IP for a 12.8 Gb/s wireline receiver, on SKY130 at 1.8 V ±5 %
from -40 to 125 °C. An integer-N charge-pump loop multiplies a 100 MHz reference by 32. The oscillator is four
differential LC stages in a ring with phase-shifted capacitive coupling: each stage's coupling pair is driven
from the next stage through a series capacitor and a gate-bias resistor whose high-pass corner at 3.2 GHz leads
by 45°, cancelling the stage's 45° lag, so every stage runs at its own resonance and the ring prefers the
forward mode. Eight CML-to-CMOS buffers give the phases ph0..ph7, 45° (39 ps) apart.

Every analog block is in transistors (schematic), and the loop locks at every corner. An edge-by-edge loop
model, fitted at each corner to block runs made in the same bench run, gives the bandwidth, the phase margin and
the jitter estimate and agrees with the transistors. The logic (rtl/, SystemVerilog) starts the bias and the
ring under strong coupling, checks the ring's direction through the sampler, searches the band by frequency
count, closes the loop, flags lock and enables the outputs; it detects loss of lock and loss of the reference
and carries a register block (doc/logic.md). The capacitor array (lecor_array: the coupling capacitors and
resistors and the four switched banks) is drawn by one gdstk script (layout/array.py), signed off as a drawn
block (signoff/array.toml: DRC, LVS, the coupling lead on the extraction), and every bench that holds it
simulates its extraction. The logic is routed and timed on the kit's sky130hd cells by the stock OpenROAD flow
(flow/), and view/lecor_view.sv is the whole IP for a chip team's top-level runs (the real logic with a
behavioural analog part timed by the model at each corner). The datasheet (doc/datasheet.md) tells how to start,
configure and integrate the IP.

```
 ref 100M ─► PFD ─up/dn─► CP ─► LF ─vctrl─► OSC: T0 → T1 → T2 → T3 ─┐  (T3 takes T0 crossed)
             ▲ arm  wide  ▲ cp_en pre cp_code │  ▲ band[3:0] cpl_strong tail_en │
             │            (Icp = V/R_rep)     │  └───────────────────────────────┘
             │                                ▼ 8 tank phases
         div 100M ◄─ DIV ÷2 ÷2 (TSPC) ÷2 ÷2 ÷2 (static) ◄─ ck0     OBUF ×8: CML→CMOS, retimed enable
             │         └─ cnt 400M (÷8 node)                DLOAD ×7 ◄─ ck1..7  └─► ph0..ph7, 20 fF each
             ▼                                  SAMPLER ◄─ ck0..ck3 ─► ord[2:0]
  BIAS: self-biased reference with start-up ─► tails (regeneration, coupling), OBUF, SAMPLER
  LOGIC (lecor_ctrl): clk_ref div cnt ord wide, register bus ─► sequencer, band search, lock, lor ─► bias_en
        tail_en cpl_strong band cp_en pre cp_code arm out_en; lock cal_fail order_fail lor
```

## Results

Figures of one whole `make test` through `.ci/run` in a clean clone with an empty HOME (2026-12-22 01:38-03:02
UTC, commit be682ae, 83.9 minutes and 397.1 CPU-minutes on 8 cores of an Intel Xeon at 2.00 GHz, with the crossing
corners' runs beside it; doc/results.md lists every row at every corner). Transistor figures are from the
schematic with the drawn array's extraction in every bench that holds lecor_array (osc, startup, pfdcp, looplin,
loop, model, ripple, phases, outen); model figures are from the loop model fitted to those block runs at the same
corner; the logic's from the RTL in Icarus and from its routed netlist. The oscillator's tanks run on vddo and
vref_f from lecor_vreg inside lecor_pll. The drawn array's configuration ended SIGNOFF PASS (DRC zero in the kit's
KLayout deck and Magic's rules, LVS match, the coupling-lead row met, its fault caught; 26,830 um2). lecor's ended
SIGNOFF OPEN, not signed off: 45 of 46 rows met and every fault caught (5 of 5); the project row osc_push (the
oscillator's pushing from vdd at 1 MHz) is missed and listed in `signoff/pending` with the other open items. The
lock rests on two runs a corner (bench loop): a settling run of the transistor detector, pump and filter around an
oscillator and divider fitted at the corner (within 22, 30 and 33 ps at tt, ss_hot and ff_cold), and ten reference
cycles of the whole loop in transistors from lock with a 0.5 ns step (32 cycles in each).

| row | limit | tt | ss_hot | ff_cold | kind, bench |
|---|---|---|---|---|---|
| osc_fmin: lowest band's bottom | ≤ 3.12 GHz | 2.832 | 2.683 | 2.998 | schematic, array extracted, osc (worst of -40 and 125 °C) |
| osc_fmax: highest band's top | ≥ 3.28 GHz | 3.500 | 3.3294 | 3.686 | schematic, array extracted, osc (worst of -40 and 125 °C) |
| osc_overlap: adjacent bands | ≥ 20 % | 30.1 | 26.7 | 33.4 | schematic, array extracted, osc (worst of -40 and 125 °C) |
| bw_min, bw_max: closed-loop -3 dB | 1.5-4 MHz | 2.37, 2.53 | 2.13, 1.78 | 2.45, 2.67 | model, at both extreme lock points |
| pm: phase margin | ≥ 50° | 57.3, 60.0 | 60.2, 62.0 | 54.9, 57.8 | model, at both extreme lock points |
| jitter: 10 kHz-40 MHz, rms | ≤ 1.5 ps | 0.428 | 0.526 | 0.377 | model, estimate from .noise and the ISF |
| coldstart: reset to lock flag | ≤ 30 us | 14.975 | 14.975 | 14.975 | model with the RTL in Icarus (start-up deck at the corner) |
| spur: reference spur | ≤ -40 dBc | -92.4 | -90.7 | -84.9 | schematic, array extracted, pfdcp (worst of -40 and 125 °C) |
| spacing: adjacent-phase error | ≤ 5° | 2.72 | | | schematic, array extracted, phases (worst of 20 mismatch samples, tt) |
| min_pulse: narrowest pulse, outputs toggled | ≥ 40 % | 47.5 | 46.6 | 48.5 | schematic, array extracted, outen (40 toggles over a vernier) |
| power: whole loop, loaded buffers | ≤ 60 mW | 57.6 | | | schematic, array extracted, loop transistor run (tt only; 55.1 at ss_hot, 61.1 at ff_cold) |
| lock_tt, lock: loop locks | = 1 | 1 | 1 | 1 | schematic, array extracted, loop: settling run and transistor run |
| model_agree: model against transistors | ≤ 20 % | 4.16 | 3.96 | 5.22 | model against schematic, loop transistor run |
| logic_cases, logic_failures, logic_reset_x | ≥ 6, = 0, = 0 | 39, 0, 0 | | | RTL in Icarus: cocotb cases around the model at tt; reset test |
| route_violations, setup_slack, hold_slack | = 0, ≥ 0, ≥ 0 ns | 0, 0.030, 0.055 | | | routed logic, flow (the kit's OpenROAD flow on sky130hd; worse of its slow and fast corners) |
| jitter_stretch (stretch) | ≤ 1.2 ps | 0.428 | 0.526 | 0.377 | model, estimate |
| supply_pj (stretch): 20 mV at 1 MHz | ≤ 1 ps pk-pk | 20.6 | 23.9 | 17.3 | model from measured pushing and delays (missed; gates nothing) |
| settle_agree (project, SR-3) | ≤ 20 % | 6.52 | 8.83 | 4.31 | model against schematic, loop settling run |
| osc_vox (project, DR-7): oxide stress | ≤ 1.95 V at ff_cold | | | 1.890 | schematic, array extracted, osc, strong coupling, -40 and 125 °C |
| startup_forward (project, DR-8) | = 1 | 1 | 1 | 1 | schematic, array extracted, startup: supply ramp, real bias, no .ic, mismatch |
| c2_total (project, DR-3) | 1.2-2.2 pF | 1.80-1.92 | 1.54-1.71 | 1.43-1.56 | schematic, array extracted, pfdcp (-40 and 125 °C) |
| div_toggle (project, DR-10) | ≥ 3.85 GHz | 4.6 | 4.6 | 4.6 | schematic, div (4.6 GHz is the highest tested) |
| sampler_modes, sampler_clock_loss (project) | = 1, = 7 | 1, 7 | 1, 7 | 1, 7 | schematic, div |
| arm_wrong_way (project, DR-6) | = 0 | 0 | 0 | 0 | schematic, arm (+3 ns, -3 ns steps and a ten-cycle pause) |
| osc_push (project, SR-6, SR-10): oscillator's pushing from vdd at 1 MHz | ≤ 0.55 MHz/V | 2.80 | 0.96 | 4.54 | schematic, ripple: static copies and the regulator's AC run (missed, pending) |
| vreg_psrr_vddo, vreg_psrr_vref (project): rejection at 1 MHz, oscillator's load | ≥ 28, ≥ 46 dB | 35.2, 51.5 | 32.5, 49.6 | 34.8, 49.9 | schematic, ripple: AC run of lecor_vreg |
| vreg_pm, vreg_vout, vreg_dropout (project) | ≥ 45°, 1.40-1.55 V, ≤ 0.2 V | 52.9, 1.451-1.460, 0.073 | 54.4, 1.440-1.467, 0.072 | 51.1, 1.461-1.483, 0.078 | schematic, vreg (-40 and 125 °C) |
| vreg_settle, vreg_settle_ref, vreg_iq (project) | ≤ 0.32 us, ≤ 0.32 us, ≤ 330 uA | 0.178, 0.236, 190 | 0.273, 0.313, 159 | 0.145, 0.181, 241 | schematic, vreg (-40 and 125 °C) |
| view_coldstart (project): view against model | ≤ 10 % | 0.0 | 0.0 | 0.0 | simulation view in Icarus against the model's cold start |
| view_states, view_state_gap, view_order, view_lor (project) | = 1, ≤ 0.01 us, = 1, = 1 | 1, 0, 1, 1 | 1, 0, 1, 1 | 1, 0, 1, 1 | simulation view in Icarus |
| lead (array, SR-4): coupling lead at 3.2 GHz, eight paths | 30-60° | 45.2 | 37.2 | 53.1 | extracted array alone, coupling devices at their bias (benches/lead.sp) |

Own figures, not rows (the same run): search preset 0.763 / 0.729 / 0.798 V (6/14 of vdd); lock band 5 / 2 / 9
at 0.714 / 0.962 / 0.599 V, Kvco there 87 / 83 / 87 MHz/V; Icp 296 / 237 / 369 uA; C2 in total 1.80-1.92 /
1.54-1.71 / 1.43-1.56 pF; start-up deck: ring 110 / 175 / 67 ns after the supply (the regulator's start, from the
supply's ramp, sets it), forward mode; the routed logic 1,847 cells, 30,340 um2. Range margins on the extracted
array: 1.5 % beyond 3.28 GHz at the top (ss_hot, 125 °C), 3.9 % below 3.12 GHz at the bottom (ff_cold, 125 °C).
The ripple's parts at 1 MHz: the divider 12.3-20.5 ps, the buffers 1.4-2.7, the oscillator 0.7-3.4, the pump
0.002-0.17 ps. The cold start is the same at the three corners because lock comes only at the end of
a count window: BIAS at 0.025 us, ORDER 1.725, SEARCH 2.295, LOCKWAIT 10.835, LOCKED 14.975 us (doc/logic.md);
the simulation view gives the same instants and returns lock 4.82 us after the reference comes back. Random
jitter and phase noise are estimates from simulated sensitivities and device noise, never figures from a
noiseless transient (doc/plots/phase_noise_tt.png).

The crossing corners the specification allows (slow cold, fast hot at low supply, passives against transistors,
the skewed corners at both temperature ends) were run outside CI on each block's shortest bench
(doc/corners.md, `make crossings`). On the regulated rails (2026-12-22, schematic with the array extracted; design notes, "The crossing corners on the
rails") every range row, the spur, c2_total, startup_forward and the div and arm benches' rows held at all eight; the oscillator's oxide stress
reads 1.960 V at fs_hot (1.89 V, 125 °C) against 1.95, listed in `signoff/pending` with the oxide stress under
lecor_bias's own spread and the sampler's timing offset at two crossings.

After that run the pump's replica-bias loops were compensated and the benches made cheaper: the whole CI of
a9229e2 (2026-12-21 16:14-17:22 UTC, same host, a release run beside it for 44 minutes) ended SIGNOFF PASS for
both configurations in 67.6 minutes and 409.0 CPU-minutes, with the new project rows cp_bias_pm (least phase
margin of the pump's bias loops, ≥ 45°: 62.9 / 64.4 / 60.5), cp_noise_peak (the pump's output-noise peak over its
floor, ≤ 6 dB: 0.34 / 0.60 / 0.33) and pfdcp_pm (the loop's phase margin from the pfdcp bench's fits, ≥ 50° at
-40 °C: 59.0 / 61.9 / 59.4), jitter 0.334 / 0.402 / 0.326 ps (estimate) and power 57.03 mW at tt.

Then CI was cut by a third: the whole `.ci/run` of e68ac8b in a clean clone with an empty HOME, alone on the
same host (2026-12-21 20:18-21:06 UTC, Intel Xeon Processor @ 2.00GHz, 8 cores), ended SIGNOFF PASS for both
configurations in 48.1 minutes and 297.8 CPU-minutes, against 75.9 and 471.9 for e54821a (design notes, "CI's
cost after the second cuts"). Its figures (schematic with the drawn array extracted; the model's rows from the loop model fitted to those runs) are those of a9229e2's run but the spur (worst -85.29 dBc, the pump's
tone now summed as the Fourier integral of the waveform) and power (57.04 mW at tt); doc/results.md holds that
run's figures.

Then the oscillator went onto its regulated rails (design notes, "The oscillator on regulated rails"): lecor_vreg
makes vddo (the coils' centre taps, vb, vbb; 35.2 / 32.5 / 34.8 dB of rejection at 1 MHz) and vref_f (the
varactor taps; 51.5 / 49.6 / 49.9 dB), the tank was recentred on them, and the ripple bench takes the form
S_rail x PSRR + S_direct. The whole `.ci/run` of be682ae (table above; schematic with the array extracted) ended with the oscillator's own pushing
from vdd at 2.80 / 0.96 / 4.54 MHz/V against 0.55, most of it from paths around the regulator (the buffers' input
stages' loads and the bias cell's references on vdd), and supply_pj at 20.6 / 23.9 / 17.3 ps against 40.3 / 50.8 /
33.8 before, the divider's delay on vdd most of what is left. The run took 397.1 CPU-minutes with the crossing
corners' runs beside it (297.8 for e68ac8b alone): the start-up bench now waits for the regulator's start.

## Commands

    make loop    # the loop bench at tt through `signoff sim`: its figures, and doc/plots/lock_tt.png
    make test    # unit tests, the layout, then `signoff run` whole on every configuration in signoff/, then signoff/pending

`make loop` runs to its plot whenever the bench itself ran, lists the rows not met, and fails only when a run
failed. Within `make test` each configuration's `signoff run` has an empty run cache (LECOR_RUN_CACHE,
benches/run_cache.py): a deck that another bench already ran in that run, with the same lines and the same cells
that it reaches, takes that run's outputs, and each bench lists the runs it took; by hand (`signoff sim`,
`signoff run`) every run is made. `make osc` runs the oscillator bench at tt and draws doc/plots/tuning_tt.png. `make logic` runs the
logic's bench (reset test and cocotb cases), `make flow` the logic's OpenROAD flow (and draws
doc/plots/layout_logic.png), `make view` the simulation view against the model at the three corners (and draws
doc/plots/startup_timing.png). `make layout` draws the array (build/gds/lecor_array.gds, never committed, and
doc/plots/layout_array.png), `make results` writes doc/results.md and the datasheet's characteristics table from
the last sign-off run, and `make crossings` runs the crossing corners. Each target makes its own
Python environment (.venv: numpy, scipy, matplotlib, pytest, gdstk, cocotb) on a fresh machine; ngspice 45,
Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under `FLOW_HOME` and the SKY130 kit
under `PDK_ROOT` must be installed.

The project needs the sign-off command `signoff` (on PATH). It judges what the project builds; the project
writes no check of its own for what it checks. **Only a last line of `SIGNOFF PASS` is signed off.** A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list; `SIGNOFF FAIL` fails `make
test`. The whole run above ended SIGNOFF PASS for the array and SIGNOFF OPEN for lecor: not signed off, because
the project row osc_push is missed and stands in `signoff/pending` under its sign-off key (lecor:spec:osc_push).
The other open items stand under the project's own keys (no colon): the sign-off command does not judge them, and
each is printed at the end of `make test`. An earlier commit, e54821a, ended SIGNOFF PASS with the release bars
(`signoff run signoff/lecor.toml --release`; design notes, "Release run").

## Layout of the repository

| folder | what |
|---|---|
| analog/ | one leaf cell a file (hand-written SPICE, sizes explained beside the devices); `lecor_osc.spice` and `lecor_pll.spice` are the levels above |
| benches/ | the bench scripts (plain ngspice decks written around the corner's models and cells), their measurement code, and behavioural stand-ins used only by benches |
| signoff/ | `lecor.limits.toml` (the specification's rows, locked), `lecor.toml` (cells, benches, project rows, faults), `array.toml` (the drawn array: DRC, LVS, its lead row and fault), `pending` |
| layout/ | `array.py`: lecor_array drawn with gdstk |
| model/ | the loop model: edge by edge (`edge.py`), linear (`linear.py`), the noise estimate (`noise.py`), and the analog part as the logic sees it (`plant.py`) |
| rtl/ | the logic: `lecor_ctrl` (sequencer, count windows, search, lock) with `lecor_lor`, the registers and the synchronisers, one module a file |
| flow/ | the logic through the kit's stock OpenROAD flow (`run.sh`, its configuration and constraints) |
| view/ | the simulation view `lecor_view`, its timing per corner (generated by `gen_timing.py` from the model bench's runs) and the start-up plot |
| tb/ | the logic's benches: the reset test (Icarus) and the cocotb cases around the model; the cold-start runner |
| tests/ | unit tests of the measurement code and the model; `cases/` the logic bench's parameter sets (generated); `faults/` planted design slips (patches) |
| doc/ | design notes, the review table, the logic's rules, results, plots |

## Documents

- doc/datasheet.md: the IP's reference manual: pins, modes, registers, start-up timing, characteristics, power,
  area and integration.
- doc/design-notes.md: each design failure met (cause, fix), the benches' speed and CI's time, the model.
- doc/corners.md: the crossing corners, run once outside CI.
- doc/design_review.rst: the review table (DR-1 to DR-10, the second reading's cases 1 to 6, SR-1 to SR-10, RV-1).
- doc/logic.md: the logic's reference: ports, states and their controls, timing, the register map, the modes.
- doc/results.md: the figures of the last sign-off run.
