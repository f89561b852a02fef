# Oscillator: design notes and failures met (lecor_tank, lecor_coil, lecor_array, lecor_osc)

First cut. Each entry: what failed, the cause, the fix. Figures are from the osc and startup benches
(schematic, bench current sources for the tails while lecor_bias is a placeholder).

## Sizes in one place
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

## Failures and fixes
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

## Results of the first cut (schematic, bench current sources in the osc bench)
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

## What was run and what was not
- Run by hand (the bench scripts, with the corner's header and the cells concatenated, one or two ngspice at a
  time): osc at tt, ss_hot and ff_cold; startup at tt, and with the fault patch at tt. Not run: each corner's
  other temperature end through signoff (signoff sim starts all three temperatures of a corner at once, six
  ngspice runs, more than one designer's share of this machine); the extracted array.
- In the osc bench the tails and buffers take bench current sources; the startup bench uses lecor_bias.
- The nwell-to-substrate junction of the varactors is not modelled (no such diode in the kit's continuous
  models); only the varactors' own C and their source/drain junctions load vctrl.
