# Lecor datasheet

Lecor is an eight-phase 3.2 GHz clock generator for the quarter-rate samplers of a 12.8 Gb/s receiver, on
SKY130 at 1.8 V ±5 % from -40 to 125 °C. An integer-N charge-pump loop multiplies a 100 MHz reference by 32.
The oscillator is four differential LC stages in a ring. Each stage's coupling pair is driven from the next
stage through a series capacitor and a gate-bias resistor whose high-pass corner at 3.2 GHz leads by 45°, so
every stage runs at its own resonance and the ring prefers the forward mode. Eight CML-to-CMOS buffers give the
phases ph[0] to ph[7], 45° (39.06 ps) apart, each with a glitch-free enable. A logic block on the reference clock
starts the bias and the ring under strong coupling, checks the ring's direction, searches the capacitor band by
frequency count, closes the loop, flags lock and enables the outputs. It also detects loss of lock and loss of
the reference, and carries eight registers. A regulator inside the IP (lecor_vreg, enabled with the bias) makes
the oscillator's rails from vdd: vddo for the coils' centre taps and the tanks' bias taps, and vref_f, a filtered
reference for the varactor taps.

The IP is delivered as two views that are connected at the chip's top level. The analog part is the transistor
netlist `lecor_pll` (analog/), with the capacitor array `lecor_array` drawn. The logic is `lecor_ctrl` (rtl/,
synthesisable SystemVerilog) for the chip's standard-cell flow. A simulation view of the whole IP,
`lecor_view` (view/), serves the chip team's top-level runs.

```
 ref 100M ─► PFD ─up/dn─► CP ─► LF ─vctrl─► OSC: T0 → T1 → T2 → T3 ─┐  (T3 takes T0 crossed)
             ▲ arm  wide  ▲ cp_en pre cp_code │  ▲ band[3:0] cpl_strong tail_en │
             │                                │  └───────────────────────────────┘
             │                                │  ▲ coils' centre taps, vb, vbb: vddo
             │                                │  ▲ varactor taps: vref_f
             │                                ▼ 8 tank phases
         div 100M ◄─ DIV ÷2 ÷2 (TSPC) ÷2 ÷2 ÷2 (static) ◄─ ck0     OBUF ×8: CML→CMOS, retimed enable
             │         └─ cnt 400M (÷8 node)                DLOAD ×7 ◄─ ck1..7  └─► ph0..ph7, 20 fF each
             ▼                                  SAMPLER ◄─ ck0..ck3 ─► ord[2:0]
  VREG (lecor_vreg, on vdd, enabled by bias_en) ─► vddo ≈ 1.45 V, vref_f ≈ 1.30 V to the four tanks
  BIAS: self-biased reference with start-up ─► tails (regeneration, coupling), OBUF, SAMPLER
  LOGIC (lecor_ctrl on ref_clk): sequencer, band search, lock, loss of reference, registers
```

## Pins

The IP's pins are those of the simulation view plus the supplies.

| pin | direction | domain, type | description |
|---|---|---|---|
| vdd | supply | 1.8 V ±5 % | the only supply of the analog part (regulator, pump, buffers, divider, sampler, bias). The oscillator's tanks run on vddo and vref_f, which lecor_vreg makes from vdd inside the IP (no pins) |
| vss | supply | ground | ground and substrate |
| ref_clk | in | CMOS, 100 MHz | reference clock. It drives the phase detector (lecor_pll pin ref) and clocks the logic and its register bus |
| rst_n | in | asynchronous, low active | reset. It is asserted asynchronously and released synchronously in each clock domain of the logic |
| reg_addr[3:0] | in | ref_clk | register address |
| reg_wdata[7:0] | in | ref_clk | write data, taken on the rising edge of ref_clk with reg_we |
| reg_we | in | ref_clk | write enable |
| reg_re | in | ref_clk | read enable |
| reg_rdata[7:0] | out | ref_clk | read data, valid one cycle after reg_re and held until the next read |
| ph[7:0] | out | CMOS, 3.2 GHz | the eight phases, ph[k] at k × 45° (ph[k] is lecor_pll's phk), each rated for 20 fF. They are low while the outputs are disabled and the ring runs (see Known limits for a stopped ring) |
| lock | out | ref_clk, and lor | loop locked, a ref_clk flop gated by lor. It falls with the outputs on loss of lock, and asynchronously (from lor's div_clk flop) on loss of the reference |
| cal_fail | out | ref_clk | band search failed (the target lies beyond an end band, or no lock in two LOCKWAIT periods). Sticky |
| order_fail | out | ref_clk | the ring did not start in the forward mode after three restarts. Sticky |
| lor | out | asynchronous (divider clock) | reference lost. It forces the pump off, lock low and the outputs off at once, also while ref_clk is stopped |

The connections between `lecor_pll` and `lecor_ctrl` stay inside the IP. They are listed for the chip
team's own netlist of the two views.

| lecor_ctrl port | lecor_pll pin | description |
|---|---|---|
| clk_ref | ref | the IP's ref_clk |
| div_clk | div | divider output, 100 MHz at lock, whose rising edge is the detector's |
| cnt_clk | cnt | divider ÷8 node, 400 MHz at 3.2 GHz |
| ord[2:0] | ord2, ord1, ord0 | sampler code, 000 in the forward mode and 111 when the ring has stopped |
| wide | wide | detector pulse over about 1 ns in the last reference cycle |
| bias_en, tail_en, cpl_strong | bias_en, tail_en, cpl_strong | bias and regulator enable, ring tails, strong coupling |
| band[3:0] | b3, b2, b1, b0 | capacitor band. The frequency falls as the code rises |
| cp_en, pre, cp_code[1:0] | cp_en, pre, cp_code1, cp_code0 | pump enable, control-voltage preset, pump current code |
| arm, out_en | arm, out_en | detector arm, output enable |
| (none) | rstb | divider reset, low active. The logic needs no particular divider phase, so rstb may follow rst_n |
| (none) | vctrl | control voltage, for observation only. A probe's load becomes part of the loop filter |

## Operation

After rst_n is released the logic runs its sequence without any register access, because CTRL.en resets to 1.
It enables the bias, the regulator and the ring's tails with strong coupling (BIAS), counts the ring's frequency once to
see that it runs (LIVE), and checks through the sampler that the ring runs in the forward 45° mode (ORDER). A
dead ring or a wrong mode turns the tails off and starts again (RESTART), three times at most before FAIL with
order_fail. The coupling then drops to its normal current (NORMAL). The band search holds the control voltage
at its preset and tries four codes by binary steps, each with a count over 128 reference cycles, then counts
the bracketing band over 256 cycles and picks the nearer of the two (SEARCH). The loop is then closed
(CLOSE) and the logic waits for two consecutive count windows within one count of 512 with no wide detector
pulse (LOCKWAIT). In LOCKED the detector is armed, lock rises and the outputs are enabled.

Loss of lock (a count off by four or more, wide on four consecutive cycles, a wrong ring mode or a missing
count) clears lock and the outputs in the same cycle and returns to ORDER. A reference that stops for eight
divider cycles raises lor, which acts at once, and the loop relocks in LOCKWAIT with the same band and pump
code when the reference returns. The states, their controls and every transition are given in the logic's
reference (doc/logic.md).

The modes are set in CTRL.

| mode | set by | effect |
|---|---|---|
| automatic | CTRL.manual = 0 | the search picks the band (the default) |
| manual band | CTRL.manual = 1 | no search. The band is BAND, and a LOCKWAIT time-out closes the loop again instead of searching |
| hold | CTRL.hold = 1 | in LOCKWAIT and LOCKED the loop stays closed. Loss of lock returns to LOCKWAIT (lock and the outputs fall), and a time-out or a missing count does nothing. Band and pump code stay frozen |
| outputs off | CTRL.out_off = 1 | out_en = 0 in every state, so every phase is low |
| restart | write CTRL with restart = 1 and en = 1 (0x03 in the default mode) | back to RESET and a new run. The sticky flags and RESTARTS clear |
| coupling override | CTRL.cpl_ovr = 1 | cpl_strong = CTRL.cpl_val in every state |
| disabled | CTRL.en = 0 | held in RESET with the bias and tails off |

Every write to CTRL sets all of its fields, so a write is made with the whole value wanted: 0x02 alone (restart
without en) holds the IP in RESET. A manual band is configured by writing BAND first and then CTRL = 0x07 (en,
restart and manual). The pump
current is changed by writing CP, which takes effect at once except while lor is high, when band and pump code
are frozen. The band of the last loop closing is read from FOUND and the last
count from COUNT_LO and COUNT_HI. Register writes are accepted from the third ref_clk edge after rst_n rises.

## Registers

All registers are on ref_clk. A write takes place on the rising edge with reg_we. Writes to read-only
addresses are ignored, addresses 0x8 to 0xF read 0, and unused bits read 0.

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | [0] en, [1] restart, [2] manual, [3] hold, [4] out_off, [5] cpl_ovr, [6] cpl_val | 0x01 | rw | modes, as above. A write sets every field. restart acts when written with 1 and reads 0 |
| 0x1 | BAND | [3:0] | 0x08 | rw | manual band code |
| 0x2 | CP | [1:0] | 0x01 | rw | pump current (00 240 µA, 01 300 µA, 10 375 µA, 11 465 µA). The characteristics are taken at 01, the reset value; the other codes are not characterised |
| 0x3 | STATUS | [0] lock, [1] cal_fail, [2] order_fail, [3] lor, [7:4] state | 0x00 | ro | flags and the sequencer's state code |
| 0x4 | FOUND | [3:0] | 0x00 | ro | band at the last entry into CLOSE (the search's pick, or BAND in manual mode). It reads 0 until the loop first closes and does not follow a later BAND write until the next CLOSE |
| 0x5 | COUNT_LO | [7:0] | 0x00 | ro | last decided window's count, bits 7 to 0 (512 at lock) |
| 0x6 | COUNT_HI | [2:0] | 0x00 | ro | last decided window's count, bits 10 to 8 |
| 0x7 | RESTARTS | [1:0] | 0x00 | ro | ring restarts since the run started |

The state codes in STATUS[7:4] are RESET 0, BIAS 1, LIVE 2, ORDER 3, RESTART 4, NORMAL 5, SEARCH 6, CLOSE 7,
LOCKWAIT 8, LOCKED 9, LOR 10 and FAIL 11.

## Start-up timing

The sequence runs RESET, BIAS, LIVE, ORDER, NORMAL, SEARCH, CLOSE, LOCKWAIT and LOCKED. Its durations are set
by the logic's parameters in reference cycles of 10 ns, so the state times are the same at every corner, and the
corners differ in the band picked. The regulator, the bias and the ring start within BIAS (0.32 µs), and lock
comes at the end of LOCKWAIT's third window (the first while the loop settles, then two good ones). The times
below are from the model with the RTL: the cold start of the model bench at each corner, with the RTL in Icarus
around the loop model fitted at that corner, in the whole sign-off run of commit be682ae (model fitted to the
schematic with the array extracted). The ring start is the start-up bench's (schematic, the supply ramped with
everything enabled, real bias, mismatch on) in the same run. Times are counted from rst_n's release, in µs.

| corner | ring start after the supply (ns) | lock band | BIAS | LIVE | ORDER | NORMAL | SEARCH | CLOSE | LOCKWAIT | LOCKED |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 110 | 5 | 0.025 | 0.345 | 1.725 | 1.975 | 2.295 | 10.825 | 10.835 | 14.975 |
| ss_hot | 175 | 2 | 0.025 | 0.345 | 1.725 | 1.975 | 2.295 | 10.825 | 10.835 | 14.975 |
| ff_cold | 67 | 9 | 0.025 | 0.345 | 1.725 | 1.975 | 2.295 | 10.825 | 10.835 | 14.975 |

The outputs are enabled with lock, and each buffer's retimed enable passes two to three oscillator periods
later (under 1 ns). The specification's limit is 30 µs. The following cases take longer, counted from the logic's
parameters (not simulated):

| case | added to the cold start | cold start |
|---|---|---|
| a ring restart after a dead LIVE count | 2.2 µs each | |
| a ring restart after an ORDER time-out | 3.0 µs each | 23.975 µs with three |
| the first search's band does not lock within 10 µs (LOCKWAIT time-out, a second search, then lock) | 10.0 µs of LOCKWAIT and 8.53 µs of search | about 33.5 µs |

A search that ends beyond an end band, or a second LOCKWAIT time-out, ends in FAIL with cal_fail and leaves the
outputs off. The fourth ring failure ends in FAIL with order_fail.

![Start-up timing at the three corners](plots/startup_timing.png)

## Characteristics

The loop's rows are taken with the pump at CP = 01, the reset value. The other pump codes are not
characterised; only the pump's own bias rows, cp_bias_pm and cp_noise_peak, are run at all four codes.

<!-- characteristics: generated by `make results` (benches/results.py); edits between the markers are lost -->

Generated by `make results` (benches/results.py) from the tables of the sign-off run `signoff run signoff/lecor.toml` at commit 53e6d38, written 2026-12-24 04:42 UTC. Each corner's column holds the worst figure at that corner, over both temperature ends and the mismatch samples where the row takes them. Jitter figures are estimates. The last row is from the drawn array's own configuration (signoff/array.toml), on its extraction alone.

| row | characteristic | limit | tt | ss_hot | ff_cold | unit | worst at | status | kind, bench |
|---|---|---|---|---|---|---|---|---|---|
| osc_fmin | lowest frequency of the lowest band, Vctrl window bottom | at most 3.12 | 2.8361 | 2.6872 | 3.0017 | GHz | ff_cold temp=125 | met | schematic, lecor_array extracted, osc |
| osc_fmax | highest frequency of the highest band, Vctrl window top | at least 3.28 | 3.5062 | 3.3353 | 3.6911 | GHz | ss_hot temp=125 | met | schematic, lecor_array extracted, osc |
| osc_overlap | least overlap of adjacent bands, as a share of a band's span | at least 20 | 30.1 | 27.1 | 33.4 | % | ss_hot temp=125 | met | schematic, lecor_array extracted, osc |
| bw_min | closed-loop -3 dB bandwidth | at least 1.5 | 2.389 | 1.793 | 2.378 | MHz | ss_hot | met | model, lecor_array extracted, model |
| bw_max | closed-loop -3 dB bandwidth | at most 4 | 2.544 | 2.174 | 2.596 | MHz | ff_cold | met | model, lecor_array extracted, model |
| pm | phase margin | at least 50 | 57.29 | 59.67 | 54.69 | deg | ff_cold | met | model, lecor_array extracted, model |
| jitter | rms jitter 10 kHz-40 MHz, estimated | at most 1.5 | 0.427 | 0.542 | 0.3589 | ps | ss_hot | met | model (estimate), lecor_array extracted, model |
| coldstart | cold start to lock flag, model with the logic | at most 30 | 13.595 | 14.975 | 14.975 | us | ss_hot | met | model with the RTL, lecor_array extracted, model |
| spur | reference spur at 100 MHz offset | at most -40 | -92.612 | -91.324 | -82.726 | dBc | ff_cold temp=125 | met | schematic, lecor_array extracted, pfdcp |
| spacing | worst adjacent-phase spacing error of the eight buffered phases | at most 5 | 4.743 |  |  | deg | tt sample 5 | met | schematic, lecor_array extracted, phases |
| min_pulse | narrowest pulse on any phase while outputs are enabled or disabled, share of a period | at least 40 | 47.85 | 47.66 | 47.88 | % | ss_hot temp=125 | met | schematic, lecor_array extracted, outen |
| power | whole loop with loaded buffers | at most 60 | 59.145 |  |  | mW | tt | met | schematic, lecor_array extracted, loop |
| lock_tt | transistor loop reaches and holds lock, typical | at least 1 | 1 |  |  |  | tt | met | schematic (settling run with a fitted oscillator, and transistor run), lecor_array extracted, loop |
| lock | transistor loop reaches and holds lock, every corner | at least 1 | 1 | 1 | 1 |  | tt | met | schematic (settling run with a fitted oscillator, and transistor run), lecor_array extracted, loop |
| model_agree | largest gap between model and transistor phase-step responses over the transistor run, share of the transistors' own correction in that run | at most 20 | 3.08 | 3.65 | 10.18 | % | ff_cold | met | model against schematic, lecor_array extracted, loop |
| logic_cases | bench cases run | at least 6 | 39 |  |  |  | tt | met | RTL, logic |
| logic_failures | failed checks of the logic's bench | at most 0 | 0 |  |  |  | tt | met | RTL, logic |
| logic_reset_x | outputs unknown after reset, Icarus | at most 0 | 0 |  |  |  | tt | met | RTL, logic |
| route_violations | detailed-route violations | at most 0 | 0 |  |  |  | tt | met | routed logic, flow |
| setup_slack | worst setup slack, slow and fast, 5 % derate | at least 0 | 0.03 |  |  | ns | tt | met | routed logic, flow |
| hold_slack | worst hold slack, slow and fast, 5 % derate | at least 0 | 0.055 |  |  | ns | tt | met | routed logic, flow |
| jitter_stretch (stretch) | rms jitter 10 kHz-40 MHz, estimated | at most 1.2 | 0.427 | 0.542 | 0.3589 | ps | ss_hot | met | model (estimate), lecor_array extracted, model |
| supply_pj (stretch) | periodic jitter peak-to-peak for 20 mV supply ripple at 1 MHz | at most 1 | 19.483 | 23.94 | 14.111 | ps | ss_hot | missed | model, lecor_array extracted, ripple |
| osc_vox (project) | largest \|Vgs\|, \|Vgd\|, \|Vgb\| of any oscillator device, strong coupling | at most 1.95 |  |  | 1.89 | V | ff_cold temp=-40 | met | schematic, lecor_array extracted, osc |
| c2_total (project) | the filter's C2 in total with the varactors' load on vctrl at the lock point (DR-3): the plan keeps PM >= 55 deg from 1.2 to 2.2 pF | at least 1.2, at most 2.2 | 1.9705 | 1.7993 | 1.4899 | pF | tt temp=-40 | met | schematic, lecor_array extracted, pfdcp |
| pfdcp_pm (project) | phase margin of the linear loop (model/linear.py) from the pfdcp bench's block runs at the lock point (bench looplin, the same decks without the lock run): the filter's R, C1 and C2 with the varactors, the pump's current and the oscillator's gain there; at -40 C, where it is lowest at every corner (0.8 to 0.9 deg under 125 C) | at least 50 | 57.89 | 60.1 | 58.5 | deg | tt temp=-40 | met | schematic, lecor_array extracted, looplin |
| startup_forward (project) | ring started from rest under strong coupling settles in the forward 45-degree mode (DR-8) | at least 1 | 1 | 1 | 1 |  | tt | met | schematic, lecor_array extracted, startup |
| div_toggle (project) | highest input frequency the divider divides correctly: 1.1 x 3.50 GHz, the top of the coarse range (DR-10) | at least 3.85 | 4.6 | 4.6 | 4.6 | GHz | tt | met | schematic, div |
| sampler_modes (project) | the transistor sampler, fed by four buffers on four tank phases, reads all four ring modes right (DR-8) | at least 1 | 1 | 1 | 1 |  | tt | met | schematic, div |
| sampler_clock_loss (project) | with the tanks stopped, the sampler reads 111, never the forward code 000 (DR-8) | at least 7 | 7 | 7 | 7 |  | tt | met | schematic, div |
| arm_wrong_way (project) | armed detector: the pulse cut never pumps the wrong way under +3 ns and -3 ns reference steps and a ten-cycle reference pause (DR-6) | at most 0 | 0 | 0 | 0 |  | tt | met | schematic, arm |
| settle_agree (project) | largest gap between model and settling-run phase errors over every reference edge of that run, share of the run's own correction (SR-3) | at most 20 | 6.68 | 9.13 | 4.39 | % | ss_hot | met | model against schematic, lecor_array extracted, loop |
| cp_bias_pm (project) | least phase margin of the pump's two replica-bias loops over the four cp_code values, each loop's gain from a probe inside it (Tian's method) | at least 45 | 62.29 | 63.512 | 60.207 | deg | ff_cold | met | schematic, cpbias |
| cp_noise_peak (project) | largest peak of the pump's output-current noise (UP and DN on, vctrl held at vdd/2) from 1 MHz to 1 GHz over its floor, the median from 1 to 10 MHz, worst of the four cp_code values | at most 6 | 0.38197 | 0.64674 | 0.40248 | dB | ss_hot | met | schematic, cpbias |
| view_coldstart (project) | the simulation view's cold start (rst_n's release to lock) against the model's with the RTL at the same corner, share of the model's | at most 10 | 0 | 0 | 0 | % | tt | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_states (project) | the view's logic passes through the same states of the cold start as the model's, in the same order | at least 1 | 1 | 1 | 1 |  | tt | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_state_gap (project) | largest gap between the view's and the model's entry time into each state of the cold start: one reference cycle | at most 0.01 | 0 | 0 | 0 | us | tt | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_order (project) | the view's eight phases rise in order, one an eighth of a cycle, while locked and after relock | at least 1 | 1 | 1 | 1 |  | tt | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| view_lor (project) | the view with the reference stopped for 100 cycles: lor within the logic's count, outputs low with no pulse under 40 % of a period, frequency held, relock with no new search, outputs back | at least 1 | 1 | 1 | 1 |  | tt | met | simulation view (the RTL and a behavioural analog part in Icarus) against the model, view |
| osc_push (project) | the oscillator's pushing from vdd at 1 MHz at the lock point, a bound: vddo's sensitivity at 1 MHz (the transform of held copies' step response) times its regulator's transfer from vdd at 1 MHz, vref_f's static sensitivity times its transfer, and the three direct parts' sum with the rails held, added as if in phase (SR-6, SR-10, SR-13) | at most 0.55 | 0.204 | 0.101 | 0.218 | MHz/V | ff_cold | met | schematic (held copies: static, and a step on vddo for its 1 MHz value; the regulator's AC run), lecor_array extracted, ripple |
| osc_push_rails (project) | the regulated rails' part of osc_push at 1 MHz: \|S_vddo(1 MHz)\| \|H_vddo\| + \|S_vref\| \|H_vref\|, S_vddo from the held copies' step response on vddo, H from lecor_vreg's AC run with the oscillator's load (RV-2, SR-13) | at most 0.25 | 0.083 | 0.074 | 0.09 | MHz/V | ff_cold | met | model, lecor_array extracted, ripple |
| osc_push_obin (project) | the oscillator's pushing through the eight buffer input stages alone: \|df/dV\| of held copies in which only the lecor_obin supply moves by +-10 mV, the rails and every other supply held (RV-2) | at most 0.1 | 0.094 | 0.005 | 0.09 | MHz/V | tt | met | model, lecor_array extracted, ripple |
| osc_push_tails (project) | the oscillator's pushing through the tails' and buffers' references alone: \|df/dV\| of held copies in which only lecor_bias's supply (and its enable) moves by +-10 mV, the rails and every other supply held (RV-2) | at most 0.1 | 0.024 | 0.016 | 0.033 | MHz/V | ff_cold | met | model, lecor_array extracted, ripple |
| osc_push_other (project) | the oscillator's pushing through every other pin on vdd (the tanks' enable inverters, tail_en, the band bits that are set): \|df/dV\| of held copies in which only those move by +-10 mV, the rails, lecor_obin and lecor_bias held (RV-2) | at most 0.1 | 0.004 | 0.006 | 0.005 | MHz/V | ss_hot | met | model, lecor_array extracted, ripple |
| vreg_psrr_vddo (project) | the oscillator's regulator, vddo (coils' centre taps, vb, vbb): rejection of vdd at 1 MHz, AC run with the oscillator's load at the lock point; 44 dB from vddo's measured sensitivity at 1 MHz at ss_hot (SR-13) | at least 44 | 48.42 | 49.91 | 46.27 | dB | ff_cold | met | schematic (AC run), lecor_array extracted, ripple |
| vreg_psrr_vref (project) | the oscillator's regulator, vref_f (the varactor taps): rejection of vdd at 1 MHz, AC run with the taps' load at the lock point; 57 dB from vref_f's measured sensitivity at ss_hot (SR-6, SR-13) | at least 57 | 67.7 | 69.13 | 62.99 | dB | ff_cold | met | schematic (AC run), lecor_array extracted, ripple |
| vreg_pm (project) | least phase margin of the regulator's two loops (vout's and vref_f's), each loop's gain from a probe inside it (Tian's method), at no, light and full load | at least 45 | 49.164 | 51.028 | 46.823 | deg | ff_cold temp=125 | met | schematic, vreg |
| vreg_vout (project) | the regulated rail at full load (17 mA: the oscillator's 16.1 mA at the crossing ff_hot_lv, with margin) and the corner's vdd | at least 1.4, at most 1.55 | 1.4571 | 1.4467 | 1.4867 | V | ss_hot temp=125 | met | schematic, vreg |
| vreg_dropout (project) | vdd less vout at the lowest vdd at which vout is still within 1 % of its value, full load | at most 0.2 | 0.06621 | 0.071192 | 0.062453 | V | ss_hot temp=125 | met | schematic, vreg |
| vreg_settle (project) | vout within 1 % after en (en alone, or with the supply's ramp), no and full load: inside the logic's BIAS state (32 reference cycles) | at most 0.32 | 0.18505 | 0.29774 | 0.13358 | us | ss_hot temp=125 | met | schematic, vreg |
| vreg_settle_ref (project) | vref_f within 1 % after en (en alone, or with the supply's ramp), no and full load: inside the logic's BIAS state (32 reference cycles) | at most 0.32 | 0.24028 | 0.31888 | 0.1836 | us | ss_hot temp=125 | met | schematic, vreg |
| vreg_iq (project) | quiescent supply current of one instance, no load: the plan's three instances (vddo with vref_f, vddb, vddd) together within 1 mA | at most 330 | 226.4 | 190.17 | 287.53 | uA | ff_cold temp=125 | met | schematic, vreg |
| lead | each of the eight coupling gates' phase lead on its source tank node at 3.2 GHz, loaded by its coupling device at the normal coupling current (45 +- 15 degrees, design review SR-4: at least cos 15 = 0.97 of the coupling current in phase) | at least 30, at most 60 | 45.177 | 37.231 | 53.053 | deg | ff_cold | met | extracted array alone, lead |

<!-- end of characteristics -->

## Jitter by source

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The model bench refers the noise of each source, from `.noise` runs of its devices at their bias points
in a cycle and from the oscillator's impulse sensitivity, to where it enters the loop, shapes it by the loop
fitted at the corner and integrates it from 10 kHz to 40 MHz at 3.2 GHz. The shares add in power. The table is
from the model bench at each corner in the whole sign-off run of commit be682ae (2026-12-22, 01:38-03:02 UTC,
model fitted to the schematic with the array extracted). The oscillator's varactor gates sit on taps from the
regulator's filtered reference vref_f, and its noise is in their share.

| source | tt (fs) | ss_hot (fs) | ff_cold (fs) |
|---|---|---|---|
| oscillator, varactor gate bias (with vref_f's noise) | 243 | 320 | 190 |
| reference | 223 | 213 | 229 |
| charge pump | 163 | 226 | 125 |
| oscillator, tail mirror diodes | 130 | 125 | 110 |
| divider | 110 | 160 | 110 |
| phase detector | 95 | 150 | 78 |
| loop filter resistor | 67 | 86 | 53 |
| oscillator, tails | 43 | 39 | 41 |
| oscillator, cross pairs | 38 | 46 | 34 |
| oscillator, coils, banks and other passives | 31 | 35 | 29 |
| oscillator, coupling pairs | 25 | 28 | 25 |
| output buffers | 20 | 23 | 18 |
| total, rms 10 kHz to 40 MHz | 428 | 526 | 377 |

The specification's limit is 1.5 ps (1.2 ps as a stretch row).

The reference is taken at -130 dBc/Hz at 10 kHz from a 100 MHz carrier, falling 10 dB a decade towards a floor of
-150 dBc/Hz. Inside the loop's bandwidth it reaches the outputs 30 dB higher (N = 32). Its share scales with the
reference's rms phase noise, so a reference 6 dB worse at every offset gives 446 fs for that share and about 577 fs
in total at tt. The estimate covers the IP up to its phase outputs. It holds the regulator's noise on the varactor
taps (vref_f), but no noise of the supply, of vddo on the coils' centre taps, of lecor_bias or of the receiver's
clock wiring and samplers. Periodic jitter from supply ripple is given under Integration.

![Phase noise by source at tt, estimate, whole sign-off run of commit e54821a](plots/phase_noise_tt.png)

## Power

The whole loop with loaded buffers draws 59.14 mW at tt (the specification's limit is 60 mW at tt), 57.05 mW at
ss_hot and 62.60 mW at ff_cold (1.89 V, -40 °C), the most the IP draws at any corner run. These are the loop
bench's transistor run in the whole sign-off run of commit 839b2fa (whole lecor_pll in transistors with the array
extracted, started in lock with a 0.5 ns phase step, outputs enabled, 20 fF on each phase, normal coupling), the
mean over the run's second half.

The split by block below is older: a copy of the same transistor run at tt with a 0 V source in each block's
supply and in each tank's two tail sources, on the circuits of commit fd71ecb, before the regulator (2026-12-21,
schematic with the array extracted). The blocks add up to that run's supply current, 56.98 mW.

| block | cells | current (mA) | power (mW) |
|---|---|---|---|
| oscillator, regeneration tails (2.27 mA a tank) | 4 × lecor_tank, 4 × lecor_coil | 9.084 | 16.35 |
| oscillator, coupling tails (0.59 mA a tank) | 4 × lecor_tank | 2.351 | 4.23 |
| oscillator, varactor bias ladders and enables | 4 × lecor_tank | 0.091 | 0.16 |
| output buffers with their 20 fF loads | 8 × lecor_obuf (lecor_obin inside) | 13.599 | 24.48 |
| phase-order sampler | lecor_sampler | 4.068 | 7.32 |
| divider and dummy loads | lecor_div, 7 × lecor_dload | 1.348 | 2.43 |
| detector, pump and filter | lecor_pfd, lecor_cp, lecor_lf | 0.574 | 1.03 |
| bias, with the reference currents it sends to the tails, buffers and sampler | lecor_bias | 0.537 | 0.97 |
| IP | lecor_pll | 31.651 | 56.97 |
| the bench's reference driver (two inverters) | not part of the IP | 0.004 | 0.01 |

The divider takes 0.41 mW of its row and the seven dummy loads 2.02 mW. The detector takes 0.15 mW and the pump
0.88 mW, to which the pump's replica-bias compensation added 0.054 mW at tt (the cpbias bench's idle supply
current, schematic). Since the split the oscillator's current flows through the regulator's pass device, whose
drop (vdd - vddo, about 0.35 V) is spent there instead of in the tanks, and the tails carry 2.2 mA. The four tanks
draw 10.6-11.1 mA from vddo at normal coupling (osc bench's deck at dc, schematic). The regulator itself takes
115-241 µA with no load (vreg bench, whole run of be682ae), and the varactor taps' four ladders about 0.1 mA from
vref_f. Strong coupling, which is on from BIAS to ORDER during start-up, doubles the coupling tails' current: its
leg in each tank is the same 40 / 0.3 device as the normal leg, on the same reference, so it adds 0.5 mA a tank
(by the netlist).

## Area

The capacitor array is drawn and the logic is routed. Every other figure below is an estimate, and its basis is
given; the estimates are `benches/area.py`'s output on the netlists as they are now.

| part | area (µm²) | basis |
|---|---|---|
| capacitor array, lecor_array | 26,830 (163.8 × 163.8 µm) | drawn (layout/array.py), the array's own sign-off run in the whole run of commit be682ae |
| four coils | 490,000 (810,000 with spacing) | estimate. Each is a centre-tapped octagonal spiral of two turns, 10 µm wide at 2 µm spacing, on the kit's thick top metal (met5, 29 mΩ/sq), 350 µm across. The current-sheet expression for planar spirals gives 3.1 nH across the coil, the model's 2 × 1.5 nH, and the winding's 6.3 Ω gives Q ≈ 10 at 3.2 GHz. A 50 µm clearance on each side to the next coil or block gives 450 µm squares |
| regulator, lecor_vreg | 70,000 | estimate from the netlist's drawn device sizes (rule below). Its MIM plates alone are 42,600 µm², most of it the output's 54 pF snubber capacitor (27,000 µm²) and vref_f's 20 pF (9,900 µm²) |
| four tanks, lecor_tank | 22,900 | estimate from the netlist |
| charge pump, lecor_cp | 44,500 | estimate from the netlist. The pump's current sources are 66 units of 30 × 2 µm and 9 × 3 µm; the replica-bias compensation adds a 4 pF MIM (1,980 µm² of plate), a 15 k resistor and eight fingers |
| loop filter, lecor_lf | 14,700 | estimate from the netlist. C1 is 22 pF of MIM at the kit's 2.0 fF/µm², with C2's 0.4 pF and the 16 kΩ resistor |
| eight output buffers, lecor_obuf | 30,200 | estimate from the netlist |
| bias, detector, divider, seven dummy loads, sampler | 24,200 | estimate from the netlist; the bias alone 21,100 |
| analog part without the coils | 233,200 | the drawn array and the estimates above |
| logic, lecor_ctrl routed | 30,340 (core 28,935) | routed on sky130hd by the logic's flow, 1,847 cells at 40 % utilisation (whole run of commit be682ae) |

The estimates from the netlists take each device's drawn size from the netlist and multiply its area by a layout
factor (`benches/area.py` prints them for every leaf cell under lecor_pll). A transistor counts W × (L + 0.58 µm)
for its diffusions, times 4 for wells, taps and routing. A MIM capacitor counts its plate times 1.3. A resistor counts its body times 3 for its heads and spacing. The same rule
gives 6,866 µm² for the array, which was drawn at 3.9 times that because its routes are drawn at equal lengths
around a common centre. The blocks without that constraint should come nearer the rule, but the estimates are
uncertain by a factor of about two. The coils set the IP's size, about 1.07 mm² with their spacing, the regulator
and the logic.

![The drawn capacitor array](plots/layout_array.png)

## Integration

**Supply.** vdd is 1.8 V ±5 % at the IP's pins. The characteristics are taken at 1.71 V (ss_hot), 1.8 V (tt) and
1.89 V (ff_cold). One regulator inside the IP (lecor_vreg, enabled with the bias in the BIAS state) makes two
rails from vdd for the oscillator: vddo, about 1.45 V, for the coils' centre taps and the cross pairs' and bank
switches' bias (10.6-13.1 mA), and vref_f, 1.30 V, a filtered reference for the varactors' taps (about 0.1 mA).
Its reference is its own (a delta-Vgs cell on the rail), never a divider of vdd; its error amplifiers' pairs are
cascoded and a copy of vdd's ripple is fed forward onto its pass gate, so the gate follows vdd at 1 MHz. The band
switches' gate drivers are on vddo. The pump, the divider, the buffers, the sampler and the bias are on vdd. Figures
of the regulator (vreg and ripple benches, whole run of f411d07, schematic; every corner at -40 and 125 °C for the
vreg rows; the vreg bench's full load is 17 mA):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| vddo at full load (V) | 1.40-1.55 | 1.457-1.470 | 1.447-1.477 | 1.470-1.487 |
| dropout at full load (V) | ≤ 0.2 | 0.061-0.066 | 0.066-0.071 | 0.056-0.062 |
| loop phase margin, no, light and full load (°) | ≥ 45 | 49.2 | 51.0 | 46.8 |
| vddo and vref_f within 1 % after enable (µs) | ≤ 0.32 (BIAS) | 0.240 | 0.319 | 0.184 |
| quiescent current (µA) | ≤ 330 | 158-226 | 135-190 | 192-288 |
| rejection of vdd at 1 MHz with the oscillator's load, vddo / vref_f (dB) | ≥ 44 / ≥ 57 | 48.4 / 67.7 | 49.9 / 69.1 | 46.3 / 63.0 |

The oscillator's pushing from vdd at 1 MHz (a bound: vddo's pushing at 1 MHz and vref_f's through their rejection,
plus the direct pushing with the rails held, in three parts, added as if in phase) is 0.204 MHz/V at tt, 0.101 at
ss_hot and 0.218 at ff_cold, against 0.55 MHz/V (same run). A ripple of 20 mV peak to peak at 1 MHz gives
19.1 ps peak to peak at tt (23.3 at ss_hot, 13.6 at ff_cold; model from the measured pushing and delays through
the fitted loop): the divider's delay on vdd 12.1-20.8 ps of it, the buffers 1.4-2.5, the oscillator 0.07-0.15, the
pump 0.003-0.15. The stretch row (1 ps) is missed. That is about 1 ps for each millivolt of ripple near 1 MHz,
so vdd must still be a quiet supply of its own, decoupled on chip, and never shared with the receiver's
switching logic. The decoupling capacitance is the chip team's choice and was not simulated with the IP.

**Reference.** ref_clk is a CMOS clock at 100 MHz. The benches drive it through two inverters of the kit from a
source with 100 ps edges. The armed detector tells a state held over a reference pause by the reference's high
time, and it was run with a duty cycle of 49 % only, so the reference should keep its duty near 50 %. Its phase
noise enters the jitter as assumed above. The reference also clocks the logic and the register bus, so a stopped
reference stops the sequencer, and lor then turns the pump and the outputs off from the divider's side.

**Reset and registers.** rst_n may be asserted at any time. The logic is known from the first ref_clk edge of a
reset, with the divider's clocks stopped, and needs no register access to lock. Register access is synchronous to
ref_clk, and writes are taken from the third ref_clk edge after rst_n rises. Every CTRL write sets all of its
fields (Registers).

**Outputs.** Each phase is rated for 20 fF, the receiver's sampler input with its wire. The eight phases must be
routed with matched length and load to the samplers, because the spacing row (4.743° worst of 20 mismatch samples
at tt in the whole run of 839b2fa, against 5°) is taken at the buffers' pins. A phase's skew of 1 ps costs 1.15°.
No fixed phase relation between ph[0] and ref_clk is specified. While the outputs are disabled and the ring runs
every phase is low. An enable or disable, at sixteen instants across the period, gave no pulse narrower than 47.66 %
of a period at tt, ss_hot and ff_cold, each at -40 and 125 °C (outen bench, whole run of 839b2fa, schematic with the
array extracted, 20 fF on each phase), and none narrower than 47.06 % at the eight crossing corners ("Lecor at the
crossing corners"), against the specification's 40 %.

**Known limits.** The following items are open.

| item | state |
|---|---|
| periodic jitter from supply ripple (stretch row supply_pj) | missed, 14.1 to 23.9 ps peak to peak against 1 ps (ripple bench, whole run of 839b2fa, schematic). The divider and the buffers are on vdd, not regulated, and the divider's delay gives most of it (12.2-20.8 ps; the buffers 1.8-3.1 ps); the oscillator's share is 0.07-0.15 ps |
| oxide stress with the bias cell's spread | with the oscillator's tails fed by ideal references the largest stress is 1.890 V at ff_cold (whole run of be682ae) and 1.960 V at the crossing fs_hot (1.89 V, 125 °C; the cells of be682ae, schematic with the array extracted) against 1.95 V: the top varactor slice, whose tap is vref_f, which rises with temperature. With lecor_bias's own currents, which run 11 to 53 % above plan, hand-written decks of the oscillator's oxide bench (schematic) reach 1.92 to 2.15 V in band 0 at the window's top |
| sampler's timing offset at two crossing corners | +17.5 ps (ss_cold) and +12.5 ps (ss_rc_low) against the 10 ps planned. The sampler still reads all four ring modes right there, and a mode's margin is 39 ps |
| unequal clock loads | ck1..ck3 carry one sampler input more than the other clocks: lecor_pll loads them with the sampler's input and a lecor_dload, which copies a sampler input too. The spacing row includes it |
| a stopped ring's outputs | with the tanks still (RESET, RESTART, FAIL, or the bias off) the buffers' self-biased stages sit at their trip points, so ck and ph[k] rest near mid-rail rather than low. With the bias off the IP drew about 7.3 mA at tt with single-stage buffers (operating-point runs, "Lecor design review of the plan", RV-5); an operating-point run of one two-stage buffer with its dummy load, bias off, draws 0.96 mA at tt against 1.08 mA for the single-stage one (hand runs, schematic) |
| cold start after a LOCKWAIT time-out | about 33.5 µs (Start-up timing), over the specification's 30 µs. It needs a first search whose band does not lock within 10 µs |
| simulation view's timing | view/lecor_view_timing.svh comes from model bench runs on circuits before the regulator (commit bc7bcba, as its first line states): its ring starts (33 / 95 / 20 ns) are shorter than the regulated oscillator's (110 / 175 / 67 ns). The state times do not change, because the ring starts within BIAS at every corner |
| routed logic | routed with no violation and positive slack at both corners (setup 0.030 ns, hold 0.055 ns). The flow's own LVS (`make lvs`) fails as installed and is not used, and the routed logic has no sign-off DRC or LVS of its own |
| coils | the coils are pi models with Q = 10 and are not drawn. The frequency range reaches 1.5 % beyond the specification's 3.28 GHz at the top (ss_hot) and 3.9 % below its 3.12 GHz at the bottom (ff_cold) with the array extracted, and a drawn coil's inductance and capacitance must keep within that |

## Plots

| plot | content | run, kind |
|---|---|---|
| plots/tuning_tt.png | every band's frequency over the control voltage at tt | oscillator bench at tt in the whole sign-off run of be682ae (drawn by benches/plot.py), schematic with the array extracted |
| plots/lock_tt.png | control voltage and divider phase error in the settling run at tt | loop bench at tt by `make loop` on a fresh clone of c70f497, the cells of 839b2fa (drawn by benches/plot.py), settling run, schematic with the array extracted and a fitted oscillator |
| plots/phase_noise_tt.png | phase noise by source at tt | model bench of the whole sign-off run of commit e54821a (before the regulator), estimate |
| plots/startup_timing.png | states and controls from reset to lock at the three corners | simulation view (timing of commit bc7bcba), model with the RTL |
| plots/layout_array.png | the drawn capacitor array | layout/array.py |
| plots/layout_logic.png | the routed logic | the logic's flow |
