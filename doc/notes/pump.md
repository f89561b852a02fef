# Detector, pump and filter: design notes

First cut of lecor_pfd, lecor_cp, lecor_lf, the behavioural oscillator and divider for benches
(benches/behav_vcodiv.spice) and the pfdcp and arm benches. Each failure met on the way, its cause and fix.

## Failures and fixes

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

## Open points (not done in this cut)
- Point 7: the armed detector after a reference pause (arm row missed at ff_cold).
- The dummy buffer's residual offset at the window ends (point 6); a second gain stage would remove it.
- C2_mim first assumed 0.5 pF of varactor on vctrl. The oscillator bench's cvar has moved with the oscillator's
  design: 0.89-0.95 pF at tt in an earlier run, 0.61-0.67 pF in the latest (tt, 125 C and -40 C). C2_mim is now
  0.82 pF (assumes 0.64 pF); the pfdcp bench prints c2_total_pf at each corner, and C2_mim follows cvar until
  the oscillator is final. The plan keeps PM >= 55 degrees for C2 from 1.2 to 2.2 pF.
- The oscillator's gain at lock, as the oscillator bench measures it, moved from 95-99 MHz/V to 67-76 MHz/V at
  tt between two runs of this bench (plan 75 MHz/V); Icp x R is 4.73-4.74 V at tt.
