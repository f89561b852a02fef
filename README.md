# Lecor

Lecor is an eight-phase 3.2 GHz clock generator IP for the quarter-rate samplers of a 12.8 Gb/s wireline
receiver, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. An integer-N charge-pump loop multiplies a 100 MHz
reference by 32. The oscillator is four differential LC stages in a ring with phase-shifted capacitive coupling.
Each stage's coupling pair is driven from the next stage through a series capacitor and a gate-bias resistor whose
high-pass corner at 3.2 GHz leads by 45°, which cancels the stage's 45° lag, so every stage runs at its own
resonance and the ring prefers the forward mode. Eight CML-to-CMOS buffers give the phases ph0 to ph7, 45°
(39.06 ps) apart, each with a glitch-free enable.

The analog part (`lecor_pll`, analog/) is hand-written SPICE on the kit's devices, one leaf cell a file. The
capacitor array `lecor_array` (coupling capacitors and resistors, four switched banks) is drawn by one gdstk script
and simulated from its extraction. A regulator inside the IP, `lecor_vreg`, makes the oscillator's two rails from
vdd: vddo for the coils' centre taps and the tanks' bias taps vb and vbb, and vref_f, a filtered reference for the
varactor taps. It is enabled with the bias by bias_en. The logic `lecor_ctrl` (rtl/, synthesisable SystemVerilog)
starts the bias and the ring under strong coupling, checks the ring's direction through the sampler, searches the
band by frequency count, closes the loop, flags lock and enables the outputs. It also detects loss of lock and
loss of the reference and carries a register block. An edge-by-edge loop model (model/), fitted at each corner to
block runs made in the same bench run, gives the bandwidth, the phase margin and the jitter estimate, and is held
against the transistors. The simulation view `lecor_view` (view/) is the whole IP for a chip team's top-level runs.

```
 ref 100M ─► PFD ─up/dn─► CP ─► LF ─vctrl─► OSC: T0 → T1 → T2 → T3 ─┐  (T3 takes T0 crossed)
             ▲ arm  wide  ▲ cp_en pre cp_code │  ▲ band[3:0] cpl_strong tail_en │
             │            (Icp = V/R_rep)     │  └───────────────────────────────┘
             │                                │  ▲ coils' centre taps, vb, vbb: vddo
             │                                │  ▲ varactor taps: vref_f
             │                                ▼ 8 tank phases
         div 100M ◄─ DIV ÷2 ÷2 (TSPC) ÷2 ÷2 ÷2 (static) ◄─ ck0     OBUF ×8: CML→CMOS, retimed enable
             │         └─ cnt 400M (÷8 node)                DLOAD ×7 ◄─ ck1..7  └─► ph0..ph7, 20 fF each
             ▼                                  SAMPLER ◄─ ck0..ck3 ─► ord[2:0]
  VREG (lecor_vreg, on vdd, enabled by bias_en) ─► vddo ≈ 1.45 V, vref_f ≈ 1.30 V to the four tanks
  BIAS: self-biased reference with start-up ─► tails (regeneration, coupling), OBUF, SAMPLER
  LOGIC (lecor_ctrl): clk_ref div cnt ord wide, register bus ─► sequencer, band search, lock, lor ─► bias_en
        tail_en cpl_strong band cp_en pre cp_code arm out_en; lock cal_fail order_fail lor
```

## Blocks

| cell | function |
|---|---|
| lecor_tank, lecor_coil | one LC stage: lvt cross pair, coupling pair on its own tail, three varactor slices on taps of vref_f, fixed MIM; the coil is a pi model (Q 10), never drawn |
| lecor_array | the drawn block: eight coupling capacitors and resistors, four 4-bit switched banks |
| lecor_osc | the four stages, their coils and the array (level above) |
| lecor_vreg | PMOS pass regulator with its own delta-Vgs reference on the rail (vddo) and a native-follower reference output (vref_f) |
| lecor_bias | self-biased current reference with start-up: the tails', buffers' and sampler's currents |
| lecor_pfd | tri-state detector with its reset path, the armed pulse cut and the wide flag |
| lecor_cp, lecor_lf | current-steering pump with replica-biased dummy branch (Icp = V_mid / R_rep) and the second-order filter |
| lecor_obuf, lecor_obin | CML-to-CMOS buffer with the retimed enable; lecor_obin is its input stage, all that a tank node sees |
| lecor_div, lecor_dload | TSPC ÷2 ÷2 and three static ÷2 stages; the dummy load on the other seven phases |
| lecor_sampler | sense latches that read the ring's mode on ck0's rising edge, with a clock-loss detector |
| lecor_pll | the whole analog part (level above) |
| lecor_ctrl | the logic, with lecor_lor, the registers, the counter and the synchronisers |

## Results

The last whole run is `make test` through `.ci/run` at commit 53e6d38, in a clean clone with an empty HOME,
2026-12-24 04:10-05:00 UTC: 49.9 minutes and 274.1 CPU-minutes on an 8-core `AMD EPYC` host. The drawn array's
configuration ended SIGNOFF PASS (DRC zero in the kit's KLayout deck sky130A_mr.drc and Magic's rules, LVS match,
its lead row met, its fault caught; 26,830 µm²), and the unit tests found every poly contact of the drawing inside
its poly with 0.1 µm of npc round it (the kit's licon.15, which that deck checks only inside areaid:core). Lecor's ended SIGNOFF PASS: 50 of 50 specification and project rows met and 5 of 5
faults caught; the stretch row supply_pj is missed and gates nothing, and the open items of signoff/pending (parts
not yet built, figures met at the three corners but not yet run at the crossings) are printed after it. The column kind gives what each figure comes from: the schematic with the
drawn array's extraction wherever a bench holds lecor_array, the loop model fitted to those block runs at the same
corner, the RTL in Icarus, or the routed logic. The lock rests on two runs a corner: a settling run of the
transistor detector, pump and filter around an oscillator and divider fitted at the corner, and ten reference
cycles of the whole loop in transistors from lock with a 0.5 ns step. doc/results.md lists every row at every
corner and temperature.

<!-- results: generated by `make results` (benches/results.py); edits between the markers are lost -->

Sign-off run `signoff run signoff/lecor.toml` at commit 53e6d38, tables written 2026-12-24 04:42 UTC, with the drawn array's own run (signoff/array.toml) for its row. A corner's column holds its worst figure over both temperature ends and the mismatch samples. Jitter figures are estimates.

| row | limit | tt | ss_hot | ff_cold | unit | status | kind, bench |
|---|---|---|---|---|---|---|---|
| osc_fmin | at most 3.12 | 2.8361 | 2.6872 | 3.0017 | GHz | met | schematic, lecor_array extracted, osc |
| osc_fmax | at least 3.28 | 3.5062 | 3.3353 | 3.6911 | GHz | met | schematic, lecor_array extracted, osc |
| osc_overlap | at least 20 | 30.1 | 27.1 | 33.4 | % | met | schematic, lecor_array extracted, osc |
| bw_min | at least 1.5 | 2.389 | 1.793 | 2.378 | MHz | met | model, lecor_array extracted, model |
| bw_max | at most 4 | 2.544 | 2.174 | 2.596 | MHz | met | model, lecor_array extracted, model |
| pm | at least 50 | 57.29 | 59.67 | 54.69 | deg | met | model, lecor_array extracted, model |
| jitter | at most 1.5 | 0.427 | 0.542 | 0.3589 | ps | met | model (estimate), lecor_array extracted, model |
| coldstart | at most 30 | 13.595 | 14.975 | 14.975 | us | met | model with the RTL, lecor_array extracted, model |
| spur | at most -40 | -92.612 | -91.324 | -82.726 | dBc | met | schematic, lecor_array extracted, pfdcp |
| spacing | at most 5 | 4.743 |  |  | deg | met | schematic, lecor_array extracted, phases |
| min_pulse | at least 40 | 47.85 | 47.66 | 47.88 | % | met | schematic, lecor_array extracted, outen |
| power | at most 60 | 59.145 |  |  | mW | met | schematic, lecor_array extracted, loop |
| lock_tt | at least 1 | 1 |  |  |  | met | schematic (settling run with a fitted oscillator, and transistor run), lecor_array extracted, loop |
| lock | at least 1 | 1 | 1 | 1 |  | met | schematic (settling run with a fitted oscillator, and transistor run), lecor_array extracted, loop |
| model_agree | at most 20 | 3.08 | 3.65 | 10.18 | % | met | model against schematic, lecor_array extracted, loop |
| logic_cases | at least 6 | 39 |  |  |  | met | RTL, logic |
| logic_failures | at most 0 | 0 |  |  |  | met | RTL, logic |
| logic_reset_x | at most 0 | 0 |  |  |  | met | RTL, logic |
| route_violations | at most 0 | 0 |  |  |  | met | routed logic, flow |
| setup_slack | at least 0 | 0.03 |  |  | ns | met | routed logic, flow |
| hold_slack | at least 0 | 0.055 |  |  | ns | met | routed logic, flow |
| jitter_stretch (stretch) | at most 1.2 | 0.427 | 0.542 | 0.3589 | ps | met | model (estimate), lecor_array extracted, model |
| supply_pj (stretch) | at most 1 | 19.483 | 23.94 | 14.111 | ps | missed | model, lecor_array extracted, ripple |
| osc_vox (project) | at most 1.95 |  |  | 1.89 | V | met | schematic, lecor_array extracted, osc |
| c2_total (project) | at least 1.2, at most 2.2 | 1.9705 | 1.7993 | 1.4899 | pF | met | schematic, lecor_array extracted, pfdcp |
| pfdcp_pm (project) | at least 50 | 57.89 | 60.1 | 58.5 | deg | met | schematic, lecor_array extracted, looplin |
| startup_forward (project) | at least 1 | 1 | 1 | 1 |  | met | schematic, lecor_array extracted, startup |
| div_toggle (project) | at least 3.85 | 4.6 | 4.6 | 4.6 | GHz | met | schematic, div |
| sampler_modes (project) | at least 1 | 1 | 1 | 1 |  | met | schematic, div |
| sampler_clock_loss (project) | at least 7 | 7 | 7 | 7 |  | met | schematic, div |
| arm_wrong_way (project) | at most 0 | 0 | 0 | 0 |  | met | schematic, arm |
| settle_agree (project) | at most 20 | 6.68 | 9.13 | 4.39 | % | met | model against schematic, lecor_array extracted, loop |
| cp_bias_pm (project) | at least 45 | 62.29 | 63.512 | 60.207 | deg | met | schematic, cpbias |
| cp_noise_peak (project) | at most 6 | 0.38197 | 0.64674 | 0.40248 | dB | met | schematic, cpbias |
| view_coldstart (project) | at most 10 | 0 | 0 | 0 | % | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_states (project) | at least 1 | 1 | 1 | 1 |  | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_state_gap (project) | at most 0.01 | 0 | 0 | 0 | us | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_order (project) | at least 1 | 1 | 1 | 1 |  | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_lor (project) | at least 1 | 1 | 1 | 1 |  | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| osc_push (project) | at most 0.55 | 0.204 | 0.101 | 0.218 | MHz/V | met | schematic (held copies: static, and a step on vddo for its 1 MHz value; the regulator's AC run), lecor_array extracted, ripple |
| osc_push_rails (project) | at most 0.25 | 0.083 | 0.074 | 0.09 | MHz/V | met | model, lecor_array extracted, ripple |
| osc_push_obin (project) | at most 0.1 | 0.094 | 0.005 | 0.09 | MHz/V | met | model, lecor_array extracted, ripple |
| osc_push_tails (project) | at most 0.1 | 0.024 | 0.016 | 0.033 | MHz/V | met | model, lecor_array extracted, ripple |
| osc_push_other (project) | at most 0.1 | 0.004 | 0.006 | 0.005 | MHz/V | met | model, lecor_array extracted, ripple |
| vreg_psrr_vddo (project) | at least 44 | 48.42 | 49.91 | 46.27 | dB | met | schematic (AC run), lecor_array extracted, ripple |
| vreg_psrr_vref (project) | at least 57 | 67.7 | 69.13 | 62.99 | dB | met | schematic (AC run), lecor_array extracted, ripple |
| vreg_pm (project) | at least 45 | 49.164 | 51.028 | 46.823 | deg | met | schematic, vreg |
| vreg_vout (project) | at least 1.4, at most 1.55 | 1.4571 | 1.4467 | 1.4867 | V | met | schematic, vreg |
| vreg_dropout (project) | at most 0.2 | 0.06621 | 0.071192 | 0.062453 | V | met | schematic, vreg |
| vreg_settle (project) | at most 0.32 | 0.18505 | 0.29774 | 0.13358 | us | met | schematic, vreg |
| vreg_settle_ref (project) | at most 0.32 | 0.24028 | 0.31888 | 0.1836 | us | met | schematic, vreg |
| vreg_iq (project) | at most 330 | 226.4 | 190.17 | 287.53 | uA | met | schematic, vreg |
| lead | at least 30, at most 60 | 45.177 | 37.231 | 53.053 | deg | met | extracted array alone, lead |

<!-- end of results -->

Own figures of the same run: search preset 0.763 / 0.729 / 0.798 V (6/14 of vdd) at tt / ss_hot / ff_cold; lock
band 5 / 2 / 10 at 0.643 / 0.892 / 1.005 V, Kvco there 90 / 88 / 79 MHz/V; Icp 295 / 237 / 371 µA; C2 in total
1.84-1.97 / 1.61-1.80 / 1.49-1.64 pF; settling run locked within 30 / 32 / 15 ps; ring start 109 / 157 / 74 ns
after the supply in the start-up deck (set by the regulator's start from the supply's ramp), forward mode; range
margins on the extracted array 1.7 % beyond 3.28 GHz at the top (ss_hot, 125 °C) and 3.8 % below 3.12 GHz at the
bottom (ff_cold, 125 °C); power 57.05 mW at ss_hot and 62.60 mW at ff_cold (the row is judged at tt); the routed
logic 1,847 cells, 30,340 µm². The cold start passes BIAS at 0.025 µs, ORDER at 1.725, SEARCH at 2.295 and LOCKWAIT
at 10.835 µs at the three corners; LOCKED follows at 13.595 µs at tt and one count window later, 14.975 µs, at
ss_hot and ff_cold, because lock is flagged only at the end of a window. The supply ripple's parts at 1 MHz (20 mV
peak to peak): the divider 12.2-20.8 ps, the buffers 1.8-3.1, the oscillator 0.07-0.15 and the pump 0.003-0.15 ps.
Random jitter and phase noise are estimates from simulated
sensitivities and device noise, never figures of a noiseless transient.

The crossing corners that the specification allows (slow cold, fast hot at low supply, passives against
transistors, the skewed corners at both temperature ends) are run outside CI on each block's shortest bench
(`make crossings`, doc/corners.md). On the cells of be682ae every range row, the spur, c2_total, startup_forward
and the divider, sampler and armed-detector rows held at all eight. The oxide stress reads 1.960 V at fs_hot
against 1.95 V, and the sampler's timing offset is over its planned 10 ps at ss_cold and ss_rc_low; both stand in
signoff/pending. On the two-stage buffers the outen bench met min_pulse at all eight (47.06 to 49.67 %).

## Commands

| command | what it does |
|---|---|
| `make test` | the unit tests, the layout, then `signoff run`, whole, on every configuration in signoff/, then the open items of signoff/pending. It fails on SIGNOFF FAIL |
| `make loop` | the loop bench at tt through `signoff sim`, then doc/plots/lock_tt.png. It lists the rows not met and fails only when the bench's own run failed |
| `make osc` | the oscillator bench at tt, then doc/plots/tuning_tt.png |
| `make logic` | the logic's bench: the reset test in Icarus and the cocotb cases around the model |
| `make flow` | the logic through the kit's stock OpenROAD flow, then doc/plots/layout_logic.png |
| `make view` | the simulation view against the model at the three corners, then doc/plots/startup_timing.png |
| `make layout` | the array's GDS (in the build folder, never committed) and doc/plots/layout_array.png |
| `make results` | doc/results.md, the datasheet's characteristics table and this README's results table, from the last sign-off run |
| `make crossings` | the crossing corners, outside CI |
| `make unit` | the unit tests alone |

One bench at one corner is run with `signoff sim signoff/lecor.toml BENCH --corner CORNER`. `.venv/bin/python
benches/area.py` prints the datasheet's area estimates of the leaf cells from the netlists.

The project needs the sign-off command `signoff` on PATH. It judges what the project builds, and the project
writes no check of its own for what it checks. **Only a last line `SIGNOFF PASS` is signed off.** A last line
`SIGNOFF OPEN` is not signed off: it means that everything that failed stands in signoff/pending. `SIGNOFF FAIL`
fails `make test`. A row of the sign-off configurations stands in signoff/pending under its sign-off key (for
example lecor:spec:osc_push). The project's other open items stand under keys of its own (no colon), which the
sign-off command does not judge, and `make test` prints them at its end.

Each target makes its own Python environment (.venv: numpy, scipy, matplotlib, pytest, gdstk, cocotb) on a fresh
machine. ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under
`FLOW_HOME` and the SKY130 PDK under `PDK_ROOT` must be installed.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one leaf cell a file (hand-written SPICE, the reason for each device's size beside it); `lecor_osc.spice` and `lecor_pll.spice` are the levels above |
| benches/ | the bench scripts (plain ngspice decks written around the corner's models and cells), their measurement code, and behavioural stand-ins used only by benches |
| signoff/ | `lecor.limits.toml` (the specification's rows, locked), `lecor.toml` (cells, benches, project rows, faults), `array.toml` (the drawn array: DRC, LVS, its lead row and fault), `crossings/`, `pending` |
| layout/ | `array.py`: lecor_array drawn with gdstk |
| model/ | the loop model: edge by edge (`edge.py`), linear (`linear.py`), the noise estimate (`noise.py`), and the analog part as the logic sees it (`plant.py`) |
| rtl/ | the logic, one module a file |
| flow/ | the logic through the kit's stock OpenROAD flow (`run.sh`, its configuration and constraints) |
| view/ | the simulation view `lecor_view`, its timing per corner (generated by `gen_timing.py`) and the start-up plot |
| tb/ | the logic's benches: the reset test (Icarus), the cocotb cases around the model, the cold-start runner |
| tests/ | unit tests of the measurement code and the model; `cases/` the logic bench's parameter sets (generated); `faults/` the planted design slips (patches) |
| doc/ | the documents below and the plots |

## Documents

| document | file | contents |
|---|---|---|
| Lecor datasheet | doc/datasheet.md | pins, operation, modes, registers, start-up timing, characteristics, jitter, power, area and integration |
| Lecor logic: reference | doc/logic.md | the logic's ports, states and their controls, timing, search, lock, loss of reference, registers and crossings |
| Lecor design notes | doc/design-notes.md | each design failure met with its cause and fix, by block; the open misses with their attempts; CI's cost |
| Lecor at the crossing corners | doc/corners.md | the crossing corners, run outside CI |
| Lecor design review | doc/design_review.rst | each finding of the design reviews with its fix and the test or run that covers it |
| Lecor: figures of the last sign-off run | doc/results.md | every row at every corner, temperature and mismatch sample (generated) |
