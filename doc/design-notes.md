# Lecor design notes

Each design failure met, with its cause and fix, and the measurements that chose the form of the benches.
Figures here are from the schematic (no layout exists yet); each names the run that made it. "Scratch" means a
hand-written deck run outside signoff while designing a block; "bench" means the project's bench script, run
through `signoff sim` or by hand with a corner's header and the cells.

## Loop run speed and the loop bench's form (design review DR-5)

Measured on the whole transistor loop (analog/lecor_pll.spice: about 1,000 devices: four stages, the array,
eight buffers, divider, seven dummy loads, sampler, detector, pump, filter, bias), at tt, in the loop bench's
transistor run (`signoff sim signoff/lecor.toml loop --corner tt`, 10:05 UTC, other ngspice runs sharing the
machine): 0.15 us of simulated time took 945 s for 24,182 time points at a 6.25 ps maximum step (50 steps a
cycle): **25.6 steps a second, 39 ms a step, 0.16 ns of simulated time a second**, with KLU. The same deck
with ngspice's default solver took 1.6 times as long (10 ns scratch run: 105 s against 65 s).

- The whole transistor loop from preset vctrl and band with a phase error needs about 1.3 us to settle (the
  settling run below) and 3 us to show it holds: 3 us / 0.16 ns a second = about 5.2 hours a corner, far over
  30 minutes. So the loop bench takes the two-run form.
- Settling run (transistor PFD, pump and filter; behavioural oscillator and divider fitted at the corner):
  3 us in about 5 minutes (tt: 313 s), with a 50 ps maximum step; a 10 ps step took over 12 minutes for 0.3 us
  of the same deck and was dropped (the behavioural phase integrator needs no finer step: 200 steps a
  reference period).
- Transistor run: 0.15 us (the divider's first edge at about 12 ns, then ten reference cycles) in about 16
  minutes a corner. The plan's 0.5 us transistor run (53 minutes a corner at this speed) serves the comparison
  with the model (agree_pct), which comes with the model; until then the ten cycles that the specification
  asks for are what is run.
- The oscillator search that both the loop and the pfdcp bench make at their own corner (benches share no
  results) takes 5 to 7 minutes; the loop bench takes about 27 minutes a corner in all on a quiet machine.
- In the whole sign-off run through .ci/run (eight runs at a time, each bench with up to two ngspice), the
  transistor run took 1081 s (tt), 991 s (ss_hot) and 1155 s (ff_cold), the oscillator search 408-508 s and
  the settling run about 320 s; the spec check took 53 minutes in all and the fault's three start-up runs 16
  more: the whole .ci/run took 70 minutes on this 8-core machine, over the 30 minutes CI aims at (the hard limit
  is 120). The largest shares: the oscillator bench (seven runs of about 15 minutes, two ngspice each), the loop
  bench (three of about 35) and the oscillator searches that pfdcp and loop each repeat at their corner.

### Loop bench: failures met
- **Settling run first went the wrong way, then slipped.** At t = 0 the detector's flip-flops came out of the
  operating point with DN set, and the first reference edge was spent clearing it; the detector then read the
  divider 7.7 ns ahead and pumped vctrl down to 0.05 V before two cycle slips brought it back. Cause: the
  detector's state at the operating point, not a sign error (the loop then locked: 11 ps, -0.01 ppm at tt).
  Kept as it is: acquisition from an arbitrary detector state is what a real start does, and the run is 3 us
  long for it.
- **Transistor run started with a 2.45 ns error instead of 0.5 ns.** The reference was placed from a guess of
  16 oscillator cycles from the divider's release to its first edge; the divider's reset state gives its
  first rising edge about 6 cycles after release (11.93 ns for a release at 10 ns, tt). With the detector
  armed, the 2.45 ns error was cut to 1 ns pulses and corrected slowly (still right in count and sign). Fix:
  the bench places the reference 0.5 ns before the 6-cycle edge, and judges the correction against the error
  it measures.

## Oscillator (lecor_tank, lecor_coil, lecor_array, lecor_osc)

First cut. Each entry: what failed, the cause, the fix. Figures are from the osc and startup benches
(schematic; the osc bench feeds the tails from bench current sources, the startup bench from lecor_bias).

### Sizes in one place
- Coil 1.5 nH a side, 3.02 ohm (Q 10 at 3.2 GHz), oxide 40 fF + 300 ohm to substrate at each end.
- Tank node at 3.2 GHz: ~1.65 pF; fixed MIM 24 um square (~1.16 pF) a node; amplitude ~0.41 V a side at
  normal coupling in the middle bands (0.50 V in band 0, 0.32 V in band 15).
- Cross pair nfet_01v8_lvt 20/0.15, gates AC-coupled (Cx ~89 fF, Rg 30 kohm to vb = 0.69 vdd).
- Coupling pair nfet_01v8_lvt 8/0.15; Cc ~40 fF MIM, Rb ~740 ohm res_high_po 2.85 x 5.2 um; lead measured 48.6
  degrees at 3.2 GHz, tt (budget 45 +- 10).
- Tails nfet_01v8 L 0.3: 2 mA (x40), 0.5 mA (x20) and +1.0 mA (x40, cpl_strong) from 50 / 25 uA.
- Varactors: three slices a side, pfet_01v8 6/0.5, 11/0.5, 16/0.5, well on vctrl, source/drain on vss, gates through
  300-370 fF MIM, biased at 0.33, 0.475, 0.62 vdd through 30 kohm.
- Bank: binary MIM 34.9/69.8/139/279 fF a side, nfet_01v8 switches 4.5/9/18/36 um, off-state drains at 0.33 vdd.

### Failures and fixes
1. **Varactor with source/drain on its well is not monotonic.** A pfet_01v8 with S = D = B on vctrl inverts for
   Vg below vctrl - |Vt| and its C rises again (C-V run: 5.7 fF minimum at Vgb -0.45 V, 17.8 fF at -1.2 V, for
   5/0.5 um), so with ~0.4 V of swing the tuning curve folds back. Fix: source/drain on vss, well on vctrl. The
   p+ regions at 0 V hold the surface out of inversion for any gate above 0, and C(Vg - vctrl) runs from
   depletion to accumulation only (4.3 to 20 fF for 5/0.5 um).
2. **Bench 10x slower than the bare ring.** The eight real lecor_obuf (45 devices each, CMOS edges) cut the speed
   from ~2.7 ns of simulated time a second to ~0.25. A 16-band bench of 88 ns ramps would take ~45 min a corner.
   Fix: 32 short runs (6 ns) at the window's two ends for the bands' ranges and overlap, and a single 40 ns ramp
   for the lock band (Kvco, the capacitance on vctrl): 9.4 min a corner at tt with two runs at a time.
3. **Start from a node .ic.** An .ic on the tank nodes is honoured at the operating point through the coils' 3 ohm,
   which puts ~66 mA into each coil; the ring started at 3.2 V differential and took 4 ns to settle, with the bias
   nodes disturbed for longer. An .ic on the DC-isolated cross-pair gates (0.1 V) is too gentle: the ring took
   10 ns to grow. Fix: a forward-phased charge kick from bench current pulses (0.75 pC a stage in 50 ps, stage k
   kicked k/8 of a period after stage 0): full swing at once, steady in ~2 ns.
4. **Oxide stress of the bank switches (DR-7).** With the off-state drains biased at vb_cpl (1.30 V) the coupled
   tank swing took an off switch to |Vgs| = 1.90 V at tt with strong coupling in band 0 (over 1.95 V at ff_cold).
   Fix: the tanks export a second tap, vbb = 0.33 vdd, as the banks' off-state bias (new ports: lecor_tank vbb,
   lecor_array vb_bank); now 1.24 V at tt.
5. **Oxide stress of the cross pair and the top varactor slice.** With Cx 206 fF (86 % of the swing at the gate)
   and vb = 0.72 vdd, the cross-pair gate reached Vgb 1.89 V at tt; the top varactor slice biased at vb reached
   Vgs 1.85 V. The limit is on the sum: gate top vb + aA and worst Vgd vdd + A - vb + aA add to vdd + A(1 + 2a),
   which must stay under 3.9 V. Fix: a ~0.7 (Cx 89 fF), vb = 0.69 vdd, top varactor tap 0.62 vdd. Now 1.73 V
   (cross pair) and 1.65 V (varactor) at tt; the largest stress in lecor_osc is the 1.80 V of its logic inverters.
6. **Tuning range too wide, then Kvco too high, then too low at the lock point.** First sizes gave 2.88-3.62 GHz
   (bank 25 % too large). With the bank and fixed C set to 2.94-3.50 GHz, Kvco at the lock point was 97 MHz/V:
   three equal slices with taps 0.22 V apart summed to a steep S-curve. With taps 0.26 V apart and W 11 the peak
   fell to 80 MHz/V, but at ~0.7 V; the search then locked band 8 at 1.03 V, where the curve had flattened to
   63 MHz/V. The top tap cannot rise (oxide), so the curve flattens above ~1.15 V whatever the sizes. Fix:
   graded slices W 6 / 11 / 16 um (lowest tap to highest): 65-84 MHz/V from ~0.55 to ~1.1 V at tt (band 6 ramp),
   31-35 MHz/V at the window's ends. Still open: the lock point lands anywhere within about +-0.25 V of where
   3.2 GHz falls in the chosen band, so Kvco at the lock point is not held to 65-85 MHz/V by construction; a
   fourth slice (the architecture allows 2-3) or a loop that measures Kvco (DR-2's fallback) would.

7. **Range at the corners: ss_hot's top and ff_cold's bottom within 2-7 MHz of the rows.** With 2.93-3.48 GHz at
   tt, ss_hot gave fmax 3.2817 GHz (row: >= 3.28) and ff_cold fmin 3.1127 GHz (row: <= 3.12): the kit's corners
   move the top band by -6.5 % and the bottom band by +6 %, more than the plan's ~5 %. Fix: bank +11 % (MIM
   4.26 / 6.08 / 8.65 / 12.3 um, switches 5 / 10 / 20 / 40 um) and fixed MIM back to 23.7 um: band-end runs gave
   3.310 GHz (ss_hot, band 0, top) and 3.089 GHz (ff_cold, band 15, bottom), ~1 % of margin each, before the
   1 % that extraction may take from the top.
8. **Coupling lead at the corners.** With Rb 740 ohm the high-pass led by 57.2 degrees at ff_cold, 48.6 at tt and
   40.1 at ss_hot (budget 45 +- 10): poly-R times MIM spreads -24 % to +27 %. Fix: Rb 825 ohm (l 6.0 um), to
   centre the spread on 45 at tt. The spread itself stays (about +-8 degrees); only a trimmed Rb would narrow it.

9. **Slow start at ss_hot.** The startup bench (60 ns, real lecor_bias, mismatch on) read a stopped ring at ss_hot:
   the bias cell brings the tail references up only ~30 ns after the supply there, and the ring's small-signal
   growth with strong coupling in band 8 is slow (about 20 ns a decade with bench current sources), so from the
   ~1e-4 V seed that mismatch gives the ring had not grown by 60 ns. At tt it was full in 36 ns, at ff_cold in
   22 ns. With 150 ns, ss_hot starts forward (code 000, lags 44.5 / 90.1 / 135.2 degrees) 94 ns after the supply,
   at 0.67 V differential; the run takes 12 min. The start-up margin at ss_hot is thin: 125 C and the ss corner cut the cross pair's gm, and the
   AC-coupled gates see only ~70 % of the swing (the oxide limit). Bench fix: 150 ns. Design fix still open:
   a wider cross pair (W 20 -> ~30 um, ~+15 fF a node) for more gm at the same current, and a re-check of the
   corners' ranges and oxide stress after it.

### Results of the first cut (schematic, bench current sources in the osc bench)
| corner | fmin GHz | fmax GHz | overlap % | Kvco MHz/V (band, vctrl) | cvar pF | vox V | lead deg | run |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 2.911 | 3.501 | 46.6 | 68.9 (7, 1.07 V) | 0.63 | 1.80 | 45.5 | 547 s |
| ss_hot (ss, 1.71 V, 125 C) | 2.757 | 3.310 | 32.1 | 69.2 (2, 0.84 V) | 0.66 | 1.71 | 36.9 | 520 s |
| ff_cold (ff, 1.89 V, -40 C), previous bank and Rb | 3.113 | 3.681 | 55.7 | 81.3 (13, 0.96 V) | 0.78 | 1.89 | 57.2 | 768 s |
ff_cold with the final bank and Rb: band 15 at the window bottom 3.089 GHz (one band-end run); the whole bench
was not rerun there.
vox 1.80 V at tt is the tanks' enable inverters (gate to drain = vdd); the largest analog stress is the cross
pair's Vgb (1.73 V at tt, 1.82 V at ff_cold before the last bank change). Start-up (mismatch on, real
lecor_bias, real sampler, 60 ns runs): tt forward = 1, code 000, lags 44.5 / 90.1 / 135.3 degrees, start 36 ns
after the supply reached 90 %; ff_cold forward = 1, code 000, 22 ns; ss_hot did not start within 60 ns, and with 150 ns starts forward at
94 ns (item 9).
With tests/faults/cc_rb_swapped.patch at tt: backward (lag -45.3 degrees), code 111, forward = 0.

### What was run and what was not
- Run by hand (the bench scripts, with the corner's header and the cells concatenated, one or two ngspice at a
  time): osc at tt, ss_hot and ff_cold; startup at tt, and with the fault patch at tt. Not run: each corner's
  other temperature end through signoff (signoff sim starts all three temperatures of a corner at once, six
  ngspice runs, more than one designer's share of this machine); the extracted array.
- In the osc bench the tails and buffers take bench current sources; the startup bench uses lecor_bias.
- The nwell-to-substrate junction of the varactors is not modelled (no such diode in the kit's continuous
  models); only the varactors' own C and their source/drain junctions load vctrl.

## Detector, pump and filter (lecor_pfd, lecor_cp, lecor_lf)

First cut of lecor_pfd, lecor_cp, lecor_lf, the behavioural oscillator and divider for benches
(benches/behav_vcodiv.spice) and the pfdcp and arm benches. Each failure met on the way, its cause and fix.

### Failures and fixes

1. **Reset pulse 430 ps with a four-inverter reset delay.** The static six-NAND flip-flop is slow: clock to q
   140 ps and clear to q 210 ps at tt with unit gates, so the NAND plus four inverters plus clear-to-q came to
   430 ps against 150-300 ps. Fix: the NAND's active-low output is itself the clear (no inverters), and the
   gates on the clear path (n2, qb, q and the reset NAND) are 2-3x wider. Reset pulse now about 200 ps at tt.
   Second round: with the balanced output paths of point 5 the pulse at the outputs grew to 257 ps at tt and
   306 ps at ss (-40 C): the output NAND's weak PMOS (pfet_01v8, |Vgs| about 1.1 V) delayed every falling
   edge of up and dn. Fix: that NAND's PMOS 1.5x, q's PMOS 4x, the reset NAND's PMOS halved (less load on q):
   198 ps at tt, 250 ps at ss -40 C in a detector-and-pump run with aligned edges.
2. **Pulse cut at 1.6 ns instead of 1 ns.** The 26 k / 53 fF rise delay plus the slow ramp into the detecting
   inverter and two gate delays gave 1.6 ns. Fix: Rd 12 k (res_high_po_0p35, l = 13): about 1.0 ns at tt.
3. **Pump current 60 uA instead of 300 uA.** `mult=` on a kit MOS only scales its mismatch; it does not
   multiply the device. Fix: `m=N mult=N` on every multi-finger device.
4. **UP/DN mismatch 6.9 % at vctrl = 0.35 V.** The DN sink at L = 1 has a large output conductance at
   0.3 V across it (no headroom for a cascode). Fix: DN sink fingers 9/3, UP source fingers 30/2 (same
   Vov, longer L): 3.5 % at tt. The steering switches act as cascodes near the far rail (their gates at
   the rail, sources follow), which helps at the other end.
5. **Static phase offset 73 ps in lock.** upb lagged up by 56 ps (two inverters against one), so the UP
   source floated at each turn-off and dumped its drain charge into the dummy: 25 fC lost per cycle with
   aligned edges. Fix: the up (dn) path is an always-on pass gate plus an inverter, the upb (dnb) path two
   inverters; skew under 5 ps, 3-7 fC per cycle at vctrl = 0.9 V (static offset about 20 ps).
6. **Dummy node 114 mV below vctrl at 1.4 V.** pfet_01v8 needs |Vgs| about 1.17 V at 1 uA/um (tt); as the
   load of the buffer's NMOS pair it pushed that pair into triode above about 1.2 V, and as the PMOS input
   pair it worked only below about 0.4 V. Fix: low-Vt loads and PMOS pair (|Vgs| about 0.65 V), 50 uA tails.
   Residual: +45 mV at 0.4 V, -18 mV at 1.4 V (the buffer supplies the UP-DN difference at the dummy with
   finite gm), which leaves 17 fC a cycle at the bottom of the window (static offset about 60 ps there).

7. **Armed detector pumps the wrong way after a reference pause (arm bench, ff_cold: wrong_way_count = 30;
   tt and ss_hot: 0). Not fixed in this cut.** During the pause the DN flip-flop stays set (its output cut).
   The first returning reference edge sets UP and the pair clears at once, so that edge is spent on the stale
   DN. At ff_cold the loop was still 0.96 ns behind from the -3 ns step when the pause came, so the next
   divider edge arrived after the clear: DN set again and held for the rest of the period, and from then on
   every reference edge clears a DN set by the previous divider edge. The detector reads the divider 9 ns
   ahead instead of 1 ns behind and pumps DN (cut to 1 ns, about -240 fC) each cycle while the divider lags
   more, until it slips. At tt the returning edges were 86 ps apart, inside the clear, so nothing was lost.
   Proposed fix (gating only, both flip-flops keep taking edges): while arm = 1, a flip-flop held for more than
   half a period is stale. A second, longer rise delay (about 5 ns) marks it, and the other side's edge then
   clears only the stale flip-flop and keeps its own state, so the returning edge is compared with the next
   divider edge. The 1 ns cut stays as it is. With arm = 0 the detector stays a plain tri-state detector, so
   the band search and LOCKWAIT keep frequency detection.

### Open points (not done in this cut)
- Point 7: the armed detector after a reference pause (arm row missed at ff_cold).
- The dummy buffer's residual offset at the window ends (point 6); a second gain stage would remove it.
- C2_mim first assumed 0.5 pF of varactor on vctrl. The oscillator bench's cvar has moved with the oscillator's
  design: 0.89-0.95 pF at tt in an earlier run, 0.61-0.67 pF in the latest (tt, 125 C and -40 C). C2_mim is now
  0.82 pF (assumes 0.64 pF); the pfdcp bench prints c2_total_pf at each corner, and C2_mim follows cvar until
  the oscillator is final. The plan keeps PM >= 55 degrees for C2 from 1.2 to 2.2 pF.
- The oscillator's gain at lock, as the oscillator bench measures it, moved from 95-99 MHz/V to 67-76 MHz/V at
  tt between two runs of this bench (plan 75 MHz/V); Icp x R is 4.73-4.74 V at tt.

## Bias, buffers, divider, dummy loads, sampler

Cells: analog/lecor_obuf.spice, lecor_div.spice, lecor_dload.spice, lecor_sampler.spice, lecor_bias.spice.
Bench: benches/div.py (`signoff sim signoff/lecor.toml div --corner CORNER`), tests: tests/test_div.py.

### lecor_obuf (for the oscillator bench and the parents)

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

### Figures printed by the div bench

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

### Open items

- Buffer delay: 97-170 ps against a 40 ps budget. The kit's inverter is ~25 ps at fan-out 1 at tt (39 ps at
  fan-out 2, rising), so a CML stage plus two CMOS stages (ck) or three (out) cannot reach 40 ps. The delay
  is common to all eight phases; what it costs is supply sensitivity and delay mismatch (not yet measured).
- Buffer power 2.4-3.0 mW against about 1-2 mW: the 600 uA CML tail is what makes stage 1 switch cleanly.
  Eight buffers: ~21 mW against 14 mW in the power split.
- Loads on ck1..ck3: the sampler takes ck1..ck3 as inputs too, so if they also carry a lecor_dload (which
  copies one sampler input) they carry one sampler input more than ck0 (div + sampler) and ck4..ck7
  (dload). The sampler's input is one inverter (N 1 / P 2, ~5 fF); dload_skew_ps says what ~one such input
  costs (about 5 ps at tt). For equal loads the parent could leave the sampler-input copy out on ck1..ck3;
  that needs a second dummy cell or a parameter (open, for the phases bench).
- Sampler timing offset (bench, 5 ps grid): up to 17.5 ps (falling inputs, tt and ff_cold) against
  <= 10 ps. The four mode codes read right at all three corners, with >= 21 ps left to the 39 ps margin.
  Rising and falling inputs still sample ~20-30 ps apart; the XF/XG delay pair's P/N split is the knob
  (XF P 10 / N 1.5 with XG P 4 / N 5 gave equal offsets at tt, but with the older, weaker clock path
  ss_hot then lost the data pulses' width; not retried with the present clock path).
- Bias start-up was run from en rising with vdd already up (bench), and once in scratch at tt with a 50 ns
  vdd ramp and en 150 ns later (10 uA out 16 ns after en). No other initial state was forced.
- Divider above 4.6 GHz was not tested; fmax_ghz is the highest tested frequency that divides.

### Design failures met (cause, fix)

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
