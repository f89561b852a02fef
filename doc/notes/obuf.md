# obuf notes: bias, buffers, divider, dummy loads, sampler

Cells: analog/lecor_obuf.spice, lecor_div.spice, lecor_dload.spice, lecor_sampler.spice, lecor_bias.spice.
Bench: benches/div.py (`signoff sim signoff/lecor.toml div --corner CORNER`), tests: tests/test_div.py.

## lecor_obuf (for the oscillator bench and the parents)

Ports `vdd vss ip in en ib ck out`, as in the interface table.

- ip/in: tank nodes straight in (AC-coupled inside through 50 fF MIM; gate bias from ib). Input load
  13 fF a side at 3.2 GHz (small-signal `ac` at the balanced point, tt, scratch deck).
- ib: 25 uA flowing INTO the pin (a two-diode stack inside). The pin sits near 1.34 V at tt, ss_hot and
  ff_cold, so the source needs about 0.35 V of headroom at ss_hot; lecor_bias's 8/1 PMOS units have it.
  Eight buffers share one 200 uA net (their ib pins tied: eight equal stacks in parallel); the div bench
  runs lecor_bias into eight lecor_obuf that way (ib_buf_ua below).
- ck: ungated clock in phase with ip. out: ip-phase AND en, with en retimed by a flip-flop on the phase's
  falling edge (master transparent while the phase is high, slave while it is low; the slave drives the
  output NAND's enable input directly).
- Settling: the self-biased stage has a 4.7 ns time constant; a bench should run ~20 ns before it measures
  duty cycle. When the tank stops, ck and out settle to a DC level near mid-rail (the self-biased stage sits
  at its trip point); the sampler's clock-loss detector is built for that.
- Enable toggled at four phases of the period (scratch, ideal tank drive): narrowest out pulse 50.4 % of a
  period at tt, 45.7 % at ss_hot (the first pulse after an enable at ss_hot is ~20 ps short).

## Figures printed by the div bench

`cd /work/main && signoff sim signoff/lecor.toml div --corner C`, schematic, one run per corner.
| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmax_ghz (highest tested: 4.6) | 4.6 | 4.6 | 4.6 |
| cnt_ok_3p2 | 1 | 1 | 1 |
| obuf_delay_ps (out) | 137.3 | 168.3 | 109.3 |
| obuf_ck_delay_ps | 96.8 | 119.8 | 72.4 |
| obuf_duty_pct (out) | 50.61 | 52.22 | 48.62 |
| obuf_ck_duty_pct | 50.08 | 50.14 | 51.32 |
| obuf_power_mw | 2.663 | 2.444 | 2.980 |
| dload_skew_ps | 5.56 | 5.71 | 5.23 |
| ib_osc_ua | 202.82 | 214.52 | 195.57 |
| ib_cpl_ua | 101.39 | 107.23 | 97.77 |
| ib_buf_ua (into eight lecor_obuf) | 197.98 | 205.12 | 191.84 |
| ib_smp_ua | 10.17 | 10.77 | 9.80 |
| bias_start_ns (en rising, vdd up) | 164.4 | 125.0 | 210.9 |
| smp_code_fwd45 / bwd45 / fwd135 / bwd135 | 0 / 7 / 2 / 5 | 0 / 7 / 2 / 5 | 0 / 7 / 2 / 5 |
| sampler_ok | 1 | 1 | 1 |
| smp_loss_code | 7 | 7 | 7 |
| smp_loss_ns | 15.1 | 17.6 | 13.7 |
| smp_offset_rise_ps | 12.5 | 2.5 | 7.5 |
| smp_offset_fall_ps | -17.5 | -7.5 | -17.5 |
| run time (two ngspice at once) | 179 s | 188 s | 199 s |

Figure meanings: obuf_delay_ps is from the tank's differential zero crossing (at the buffer's pins, after
200 ohm) to out rising at vdd/2, 20 fF on out; obuf_ck_delay_ps the same to ck (ck driving lecor_div);
duty cycles from 20 ns on; obuf_power_mw is the supply of the buffer that drives a lecor_dload (its own
supply pin); dload_skew_ps = ck delay into lecor_dload minus ck delay into lecor_div (the dload also copies
one sampler input, which ck in this deck does not carry, so a few ps are expected); smp_code_* read
ord0 ord1 ord2 as a binary number (000 = 0, 111 = 7, 010 = 2, 101 = 5); smp_loss_ns is the time from the
tanks stopping to all three ord outputs high.

## Open items

- Buffer delay: 97-170 ps against a 40 ps budget. The kit's inverter is ~25 ps at fan-out 1 at tt (39 ps at
  fan-out 2, rising), so a CML stage plus two CMOS stages (ck) or three (out) cannot reach 40 ps. The delay
  is common to all eight phases; what it costs is supply sensitivity and delay mismatch (not yet measured).
- Buffer power 2.4-3.0 mW against about 1-2 mW: the 600 uA CML tail is what makes stage 1 switch cleanly.
  Eight buffers: ~21 mW against 14 mW in the power split.
- Loads on ck1..ck3: the sampler takes ck1..ck3 as inputs too, so if they also carry a lecor_dload (which
  copies one sampler input) they carry one sampler input more than ck0 (div + sampler) and ck4..ck7
  (dload). The sampler's input is one inverter (N 1 / P 2, ~5 fF); dload_skew_ps says what ~one such input
  costs (about 5 ps at tt). For equal loads the parent could leave the sampler-input copy out on ck1..ck3;
  that needs a second dummy cell or a parameter (the lead's call).
- Sampler timing offset (bench, 5 ps grid): up to 17.5 ps (falling inputs, tt and ff_cold) against
  <= 10 ps. The four mode codes read right at all three corners, with >= 21 ps left to the 39 ps margin.
  Rising and falling inputs still sample ~20-30 ps apart; the XF/XG delay pair's P/N split is the knob
  (XF P 10 / N 1.5 with XG P 4 / N 5 gave equal offsets at tt, but with the older, weaker clock path
  ss_hot then lost the data pulses' width; not retried with the present clock path).
- Bias start-up was run from en rising with vdd already up (bench), and once in scratch at tt with a 50 ns
  vdd ramp and en 150 ns later (10 uA out 16 ns after en). No other initial state was forced.
- Divider above 4.6 GHz was not tested; fmax_ghz is the highest tested frequency that divides.

## Design failures met (cause, fix)

- CML gate bias from two stacked narrow nfet_01v8 diodes sat at 1.83 V at tt: no headroom for the bias's
  PMOS. Cause: narrow-width threshold rise and body effect. Fix: lvt tail diode and wider devices; 1.34 V.
- Self-biased inverter after a 0.55 V CML swing: ~170 ps delay, soft edges. Cause: with a partial input
  swing both devices conduct and the net drive is small; a weak cross-coupled pair between the two rails
  fought stage 1 and made it worse. Fix: 1 V CML swing (600 uA, 1.7 k), no cross pair, fan-out ~1.5.
- Enable retiming with minimum C2MOS latches took over 100 ps; the slave's node, loaded by a 10 um NOR
  enable PMOS, did not flip inside the low half-period and at ss_hot made 16 % runt pulses. Fix: gate with
  NAND(x1p, en_r) and an inverter (small enable PMOS), and let the slave drive en_r directly.
- Divider static stages did not divide: transmission gates written with gate and source swapped
  (d g s b order). Fix: pin order corrected; the TSPC and static stages then divide to 5.5 GHz with ideal
  20 ps edges at ss_hot (scratch).
- Sampler, comparison with vdd/2: sampled 40-90 ps after ck0's edge, and a falling input ~40 ps earlier
  than a rising one. Cause: a StrongARM whose input pair sees vdd/2 on one side decides a 1 fast and a 0
  slowly. Fix: compare each input with its own complement, add a delay pair on the data side for the
  latch's decision time, and size the pair so rising and falling inputs cross together.
- Sampler at ss_hot misread two modes: the outputs did not precharge in the short low phase of a slow,
  heavily loaded clock. Fix: clock driver N 6 / P 12 (and the data drivers with it), output precharge 2 um.
- Clock-loss detector: a three-inverter delay chain of L = 0.5 devices could not follow 3.2 GHz and held
  the pump window open; a node name (e1) was shared by the pump chain and a data path. Fix: minimum-L
  chain, distinct node names.
- Clock-loss detector with a stopped ring: the buffer's ck settles near mid-rail, not at a rail, which a
  logic edge detector can turn into a DC pump. Fix: a Schmitt trigger squares the clock first. The first
  Schmitt (minimum devices) did not toggle at 3.2 GHz at ss_hot, so alive was never pumped and ord read 111
  in every mode. Fix: 3 um / 1.5 um stacks with weak feedback.
- Clock-loss detection took ~30 ns at ss_hot (the bench's code window caught ord mid-transition, 1.07 V).
  Cause: detector trip ~0.55 V and 5 uA bleed. Fix: detector P 3.5x N (trip ~0.9 V), 7.5 uA bleed:
  15-18 ns after a stop in scratch runs.
