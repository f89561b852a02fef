# Lecor design notes

These notes record each design failure met, with its cause and fix, and the measurements that chose the form of
the benches. Figures are from the schematic unless they name the drawn array's extraction, and each names the
run that made it. A scratch run is a hand-written deck run outside signoff while a block was designed. A bench
run is the project's bench script, run through `signoff sim` or by hand with a corner's header and the cells.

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
- Settling run (transistor PFD, pump and filter, behavioural oscillator and divider fitted at the corner):
  3 us in about 5 minutes (tt: 313 s), with a 50 ps maximum step. A 10 ps step took over 12 minutes for 0.3 us
  of the same deck and was dropped (the behavioural phase integrator needs no finer step: 200 steps a
  reference period). With the repairs below (detector cleared, measured tuning curve) it took 161 s and 150 s
  at tt (loop bench, two runs at 14:36 and 15:00 UTC, beside the transistor run).
- Transistor run: 0.15 us (the divider's first edge at about 12 ns, then ten reference cycles) in about 16
  minutes a corner. The architecture's 0.5 us transistor run would take 53 minutes a corner at this speed, so
  the ten cycles that the specification asks for are what is run, and the model is compared on them
  (agree_pct).
- The oscillator search that both the loop and the pfdcp bench make at their own corner (benches share no
  results) takes 5 to 7 minutes. The loop bench takes about 27 minutes a corner in all on a quiet machine.
  The loop bench now takes its lock point from the model's block runs (benches/model.py, fit_corner: 124 s and
  131 s at tt, two ngspice at a time, oscillator runs with the buffers' input stage alone) and runs the
  settling and transistor runs side by side: 973 CPU seconds and about 17 minutes at tt (first run).
- In the whole sign-off run through .ci/run (eight runs at a time, each bench with up to two ngspice), the
  transistor run took 1081 s (tt), 991 s (ss_hot) and 1155 s (ff_cold), the oscillator search 408-508 s and
  the settling run about 320 s. The spec check took 53 minutes in all and the fault's three start-up runs 16
  more: the whole .ci/run took 70 minutes on this 8-core machine, over the 30 minutes CI aims at (the hard limit
  is 120). The largest shares: the oscillator bench (seven runs of about 15 minutes, two ngspice each), the loop
  bench (three of about 35) and the oscillator searches that pfdcp and loop each repeat at their corner.

### Loop bench: failures met
- **Settling run first went the wrong way, then slipped.** At t = 0 the detector's flip-flops came out of the
  operating point with DN set, and the first reference edge was spent clearing it. The detector then read the
  divider 7.7 ns ahead and pumped vctrl down to 0.05 V before two cycle slips brought it back. Cause: the
  detector's state at the operating point, and the behavioural divider, whose start kick at t = 0 took div out of
  mid-rail with a rising edge. Fix: both flip-flops are cleared at t = 0 by `.ic` on their six nodes at the levels
  that ref and div start at (with the clock low n1, n2 and n3 high and n4 low, with the clock high n2 and n4 high
  and n1 and n3 low, and always q low with qb and the clear high), and the behavioural pair starts by `.ic` at its
  phase with no kick. The run now starts with the intended 2.2 ns UP pulse and locks in 1.03 us (tt: 11 ps,
  -0.016 ppm). The transistor run starts with the detector cleared the same way.
- **Behavioural oscillator was a straight line** through the lock point (70 MHz/V), while the transistor
  oscillator's curve flattens outside the window (about 15 MHz/V above 1.45 V at tt). The repaired settling run
  pushes vctrl to 1.6 V within 40 ns (scratch run of its first 100 ns, tt), where a line would overstate the
  gain fourfold. Fix:
  behav_vcodiv_curve takes its frequency from a pwl of v(vctrl) drawn at 50 mV steps through the lock band's
  measured curve (13 tuning runs from 0 to vdd, the model's block runs at the corner).
- **Transistor run started with a 2.45 ns error instead of 0.5 ns.** The reference was placed from a guess of
  16 oscillator cycles from the divider's release to its first edge. The divider's reset state gives its
  first rising edge about 6 cycles after release (11.93 ns for a release at 10 ns, tt). With the detector
  armed, the 2.45 ns error was cut to 1 ns pulses and corrected slowly (still right in count and sign). Fix:
  the bench places the reference 0.5 ns before the 6-cycle edge, and judges the correction against the error
  it measures.

## Bench speed

Cause (second design review, SR-1): the eight whole lecor_obuf on the tank nodes made every oscillator-only
run slow. Measured in a scratch deck (the osc bench's 6 ns band-end deck, band 8 at 0.9 V, tt, 27 C, ngspice
user time less its 0.9 s of set-up): 12.4 s with eight lecor_obuf, 2.9 s with eight lecor_obin, 0.48 against
2.1 ns of simulated time a CPU second.

Fix: the buffer's input stage (bias, input MIMs, gate-bias resistors, CML pair, tail and loads) is the leaf cell
lecor_obin, used inside lecor_obuf. The tank nodes see the same transistors either way.

| bench | tank loads now |
|---|---|
| osc: 32 band ends, lock-band ramp; find_lock (used by pfdcp, loop, model) | lecor_obin on all eight, each output on a 15 fF MIM for stage 1 |
| osc: the two oxide-stress runs | eight whole lecor_obuf (failure 2 below) |
| startup | whole lecor_obuf on T0+..T3+ (ck0..ck3 to the sampler and four lecor_dload), lecor_obin on T0-..T3- |
| div, arm; phases, outen and the loop's transistor run | unchanged (whole buffers where there are any) |

### Figures before and after (schematic, `signoff sim signoff/lecor.toml BENCH --corner tt -j 1`)

"Before" is the last sign-off run ("Lecor: figures of the last sign-off run") or, where marked, the old bench
files run by hand at tt with the same header and cells.

| figure | before | after |
|---|---|---|
| osc fmin_ghz, -40 / 125 C | 2.9092 / 2.9164 | 2.9091 / 2.9163 |
| osc fmax_ghz, -40 / 125 C | 3.5019 / 3.4981 | 3.5020 / 3.4981 |
| osc overlap_pct, -40 / 125 C | 48.3 / 40.8 | 48.3 / 40.8 |
| osc vox_max_v, -40 C | 1.841 | 1.841 |
| osc at 27 C: kvco_mhz_v, cvar_pf, vlock_v, amp_v (old bench by hand) | 68.9, 0.627, 1.067, 0.813 | 68.9, 0.626, 1.068, 0.810 |
| osc kvco_mhz_v, -40 / 125 C | | 76.4 / 60.0 |
| pfdcp spur_dbc, -40 / 125 C | -86.48 / -88.49 | -86.47 / -88.48 |
| pfdcp c2_total_pf, -40 / 125 C | 1.44-1.51 | 1.5053 / 1.4411 |
| startup forward, start_ns, lag_deg, amp_v (old bench by hand) | 1, 34.20, 44.3, 0.934 | 1, 34.21, 44.6, 0.936 |
| startup with tests/faults/cc_rb_swapped.patch: forward, ord_code, lag_deg (before: "Oscillator" below; after: by hand, 228 CPU-s) | 0, 7, -45.3 | 0, 7, -45.2 |
| div obuf_delay_ps, obuf_duty_pct, obuf_power_mw | 137.3, 50.61, 2.663 | 137.3, 50.61, 2.663 |
| div fmax_ghz, sampler_ok, smp_loss_code | 4.6, 1, 7 | 4.6, 1, 7 |
| arm wrong_way_count | 0 | 0 |

Frequencies agree within 0.1 MHz, Kvco, cvar and C2 within 0.2 %, the spur within 0.02 dB. The osc bench's
tank amplitude reads 0.4 % low (failure 2). The start-up bench's amplitude is 0.2 % higher and its lag 0.3
degrees off. start_ns is the same to 0.01 ns. The cause was not isolated (two candidates: four buffers' CMOS
stages no longer draw through the bench's 2 ohm supply resistance, and the mismatch draws follow the device
list, which changed).

### Cost at tt (each run of the bench; `signoff sim`, one bench at a time, other work on the machine)

| bench | runs at tt | cpu_s after | time points | ngspice runs | cpu_s before |
|---|---|---|---|---|---|
| osc | 27, -40, 125 C | 181, 195, 163 | 44,351 | 35 | 461 (27 C, old bench by hand) |
| pfdcp | -40, 125 C | 186, 186 | 37,535 | 12 | ~277 (its search: 140 s before, 49 s after, by hand) |
| startup | 27 C | 211 | 24,011 | 1 | 452 (old bench by hand) |
| div | 27 C | 192 | 97,133 | 21 | same decks |
| arm | 27 C | 156 | 71,831 | 1 | same deck |

What is left is the 1.2 us lock run in pfdcp (about 130 s), the two oxide-stress runs with whole buffers in osc
(about 35 s), and the 150 ns run in startup that ss_hot needs.

The estimate for CI below takes tt's cpu_s for every corner. It was not measured at ss_hot or ff_cold, and CPU
seconds grow when eight benches share the machine.

| bench | runs in CI | CPU-minutes | before |
|---|---|---|---|
| osc | 7 (both temperature ends of three corners, and ff_cold for osc_vox) | 21 | 54 |
| pfdcp | 6 | 19 | 28 |
| startup | 3, and 3 for the fault cc_rb_swapped | 21 | 45 |
| div | 3 | 10 | |
| arm | 3 | 8 | |
| all five | | about 78 | about 144 |

The loop bench's search (find_lock) also falls from about 140 to 49 CPU-seconds a corner.

### Failures met
1. **Stage-1 stand-in from the small-signal load read every band 0.4-0.5 MHz low.** A 12 fF MIM on cp and cn
   (stage 1's load in an `ac` run at its trip point) gave fmin 2.9088 against 2.9092 GHz at tt -40 C, and
   -0.49 / -0.44 MHz at band 0 top and band 15 bottom (scratch, against whole buffers). Cause: the CML swing
   sets the Miller load of the pair's Cgd on the tank, and a larger load on cp and cn lowers that swing, so the
   frequency rises with the stand-in (3.15355 GHz with none, 3.15577 with 3.0 x 3.0 um, whole buffers
   3.15526). Fix: 2.6 x 2.6 um (~15 fF), 3.15519 GHz.
2. **Oxide stress read 3 mV low with input stages alone.** vox_max_v 1.838 against 1.841 V at tt -40 C: with
   the frequency matched, the tank swing reads 0.2-0.4 % low (amp_v 0.810 against 0.813 at 27 C, stage 1's loss
   is not a capacitor), and the stress follows the swing. A row with a maximum must not read low. Fix: the two
   oxide-stress runs keep the eight whole buffers (26-47 CPU-seconds a run more at tt), which read 1.841 V.

### CI time (second design review, SR-1)
Whole `.ci/run` in a clean clone with an empty HOME, on this 8-core machine, timed by `/usr/bin/time` around it
(user and system time of every process it ran):

| run | commit | wall | CPU (user + system) | verdict |
|---|---|---|---|---|
| first loop | 8adb574 | 70 min | 225 CPU-minutes | SIGNOFF OPEN |
| first whole run of this part | 862a63c | 36.9 min | 245.3 CPU-minutes (240.7 + 4.6) | SIGNOFF FAIL: seven pending rows had nothing failing under them |
| second | 7956c43 | 35.1 min | 231.5 CPU-minutes (227.3 + 4.2) | SIGNOFF OPEN |
| with the logic, first | 877456d | 42.0 min | 254.8 CPU-minutes (250.2 + 4.6) | SIGNOFF OPEN, over the budget |
| with the logic, second | f3228c5 | 37.7 min | 224.2 CPU-minutes (220.0 + 4.2) | SIGNOFF OPEN |
| with the drawn array | 653c850 | 40.5 min | 224.9 CPU-minutes (221.6 + 3.3) | array SIGNOFF PASS, lecor SIGNOFF OPEN |
| with the logic's flow and the view | e54821a | 75.9 min | 471.9 CPU-minutes (466.6 + 5.3), on an Intel Xeon Processor @ 2.00GHz | array SIGNOFF PASS, lecor SIGNOFF PASS |
| the pump compensated, first cuts | a9229e2 | 67.6 min | 409.0 CPU-minutes (404.1 + 4.9), the same host; a release run beside it for its first 44 minutes | array SIGNOFF PASS, lecor SIGNOFF PASS |

The rows before e54821a were timed on faster hosts of the same 8 cores (their CPU model was not recorded). The
run of e54821a (2026-12-21 12:53-14:09 UTC) was on an 8-core `Intel(R) Xeon(R) Processor @ 2.00GHz` (lscpu),
where the same CI of 653c850 had taken 464 CPU-minutes against 224.9 on the faster host. Scaled by that ratio,
e54821a's run is about 229 CPU-minutes on the faster host, within the 240 allowed; the scale is an estimate, not
a run there. Bench CPU in the run of e54821a (cpu_s summed over its runs): loop 84.2 minutes, model 66.8, phases
50.6, pfdcp 34.3, startup 27.3, osc 27.3, ripple 21.1, div 20.9, flow 16.6, arm 13.1, outen 10.3, logic 3.3, view
1.6. The faults: lf_r_half 53.6 (model three times), cc_rb_swapped 27.7 (startup three times), search_inverted
10.7. The wall time's tail is the loop bench: its fits, settling run and transistor run follow one another, and
for the last 20 minutes two or three ngspice runs were all that ran.

Between the two, the oscillator's impulse sensitivity is read from 48 kicks instead of 64 (about 2.5 CPU-minutes
less a model run, six runs with the fault), and the osc_vox row is judged on the osc bench's two temperature-end
runs at ff_cold instead of a seventh run of its own. Bench CPU in the second run (cpu_s summed over its runs):
loop 52.0 minutes (three corners), model 25.5, osc 21.5, phases 20.8 (20 samples), ripple 17.9, pfdcp 16.3,
startup 14.0, div 11.8, arm 7.7, outen 4.7. The faults' reruns (startup three times, model three times) and the
unit tests make the rest. On a 2-core machine the same work would take about 116 minutes of wall time, close
to CI's 120.

The logic adds its bench (about 2 CPU-minutes, and as much again for its fault), and the model bench a light
start-up deck and the cold start (about 1 CPU-minute a corner). The detector's stale rule and wide output took
lecor_pfd from 110 to 200 devices, and every transient that carries it grew: the arm bench from about 150 to
250 CPU-seconds a corner, the pfdcp bench's lock run from about 130 to 200 a temperature. Each bench prints its
ngspice runs' CPU seconds (the largest eight), which found where to cut. Cuts, each checked at tt against the
figures before (schematic, `signoff sim`, 21:00-21:50 UTC, other runs on the machine):

| cut | CPU saved (estimate, whole run) | check at tt |
|---|---|---|
| ISF from 40 kicks, not 48 (fourier_fit needs 10 a node; 32 failed) | about 3 minutes (model six times) | jitter 0.3525 ps, before 0.3527 |
| ripple: lock band by bisection (6 band runs, not 16), six points on its curve, no detector or divider run | about 9 minutes | pj_pp_ps 41.50, before 41.58 (39.9 in the last whole run, older cells) |
| loop: lock band by bisection (same pick as the full scan, tested) | about 3 minutes | band 6, as before |
| pump slew deck at five vctrl points, not nine | about 3 minutes (model, loop, ripple) | not run alone at tt; in the whole run |
| phases: 8 ns settling, not 10 (2.9 time constants of the stage-1 bias) | about 4 minutes | three samples: 1.652, 1.245, 1.554 degrees against 1.637, 1.302, 1.476 |
| loop transistor run 0.125 us, not 0.15 (ten cycles and 13 ns) | about 4 minutes | counts all 32, agree 1.86 %, power 56.9 mW |
| loop settling run 2 us, not 3 (locked by 1.12 us at the worst corner) | about 4 minutes | not run alone; in the whole run |

The first whole run with the logic (commit 877456d, 2026-12-20 21:49-22:31 UTC) ended SIGNOFF OPEN but took
42.0 minutes and 254.8 CPU-minutes (250.2 user, 4.6 system), over the budget: eight benches side by side
cost more CPU a run than the same run alone (phases samples 55 to 82 CPU-seconds against 44 to 58 by hand).
Bench CPU in that run: loop 48.6 minutes, model 31.8, pfdcp 26.4, osc 24.1, phases 22.8, startup 14.4, arm 13.0,
div 12.4, ripple 9.4, outen 5.2, logic 1.6. The faults: lf_r_half 26.3 (model three times), cc_rb_swapped 12.3
(startup three times), search_inverted 4.9 (the logic bench, whose failing cases run to their time-outs).
Second cuts, checked against that run's decks (schematic):

| cut | CPU saved (estimate) | check |
|---|---|---|
| pfdcp lock run: longest step 50 ps, not 20 (the settling run's step) | about 12 minutes | tt -40 C: 70 CPU-s against 191, tone 59 against 65 uV, static phase 6.9 against 3.7 ps; ff_cold 125 C (the worst spur): 70 s, tone 316 against 285 uV (spur about 0.9 dB higher), static phase 30.4 against 28.8 ps |
| arm closed-loop run: longest step 50 ps, not 20 | about 5 minutes | ff_cold: 114 CPU-s against about 215; the bench at tt, ss_hot and ff_cold (by hand): wrong_way_count 0, cut and wide threshold unchanged, 126-182 CPU-s a corner |
| oxide stress run at the top supply only (the osc_vox row is judged at ff_cold, 1.89 V) | about 6 minutes (four osc runs without their two vox runs of about 45 s) | crossing configuration: its vox row at fs_cold and fs_hot (1.89 V) |
| ISF from 32 kicks, Fourier fit to the third harmonic, not 40 to the fourth | about 3 minutes | model bench at tt (by hand, 22:38 UTC): jitter 0.3512 ps against 0.3522 in that run |

Bench CPU in the second run with the logic (f3228c5): loop 49.4 minutes, model 28.8, phases 21.9, osc 16.0,
pfdcp 15.4, startup 14.7, div 12.8, ripple 10.5, arm 8.0, outen 5.3, logic 1.6. The faults: lf_r_half 23.2,
cc_rb_swapped 11.1, search_inverted 4.0. On a 2-core machine that is about 112 minutes of wall time, close to
CI's 120: the drawn array and the flow must bring their own cuts.

Tried and not taken: the pfdcp lock run at 0.8 us (its last 0.4 us not yet settled: ripple tone 200 uV against
65 uV at 1.2 us, tt, -40 C), measuring it over its last 0.2 us of 1.0 us (tone 37 to 292 uV against 69 to
285 uV over 0.4 us: the tone wanders between windows), and KLU for it (201 CPU-seconds against 191).

## Loop model (model/, benches/model.py)

The edge-by-edge model (model/edge.py) moves from event to event: reference edges, divider edges, the end of
the detector's reset pulse and the armed cut. Between events the pump current is constant, so the filter's state
(vctrl and C1's voltage) advances by its exact solution: the charge C1·v_C1 + C2·v rises as I·t and their
difference relaxes to I·R·C1/(C1 + C2) with τ = R·C1·C2/(C1 + C2). The oscillator's phase is the integral of
f(vctrl(t)) along that solution (eight-point Gauss-Legendre), with f the lock band's measured curve (a monotone
cubic through the points, flat beyond 0 and vdd). A divider edge comes one measured divider delay after every
32nd cycle, and cnt is the cycle count over 8. The detector sets UP at a reference edge and DN at a divider
edge and clears both one reset pulse after both are set. While armed, it cuts both outputs once a pulse has
lasted the measured cut time (a pulse that long also flags wide). The pump sources and sinks its measured UP and
DN currents at the present vctrl (their mismatch and the leakage with both off included). While a branch is
steered to vctrl, its own source (sink) node is added to C2, and that node's charge leaves with it when the
switch turns off. The linear loop (model/linear.py) takes the same parameters at one lock point.

`fit_corner(corner)` in benches/model.py makes every block run at the corner (two ngspice at a time, about two
minutes at tt) and returns the fit: the model's blocks, the linear LoopParams at the lock point, and the curves.
The model bench prints the fit, then bw and pm at the two extreme lock points, then the noise estimate. The loop
bench makes the same runs, then the settling and transistor runs, and replays both with the model.

### Parameters and the runs that give them
Figures from the loop bench at tt (schematic, `signoff sim signoff/lecor.toml loop --corner tt`, 15:16 UTC).

| parameter | block run | tt |
|---|---|---|
| search preset | lecor_cp with pre = 1, cp_en = 0, into lecor_lf, operating point | 0.7626 V (model bench, 16:32 UTC) |
| every band's frequency at the preset | lecor_osc with the buffers' input stage and lecor_pll's tank-node wire loads (benches/osc.py's body), vctrl held, 12 ns, frequency from 6 ns on | band 7 nearest at vdd/2 (3.1876 GHz); band 6 at the preset (3.2114 GHz, 16:32 UTC) |
| lock band curve, 0 to vdd | the same runs at 13 vctrl values | 3.1349 to 3.2212 GHz; 3.2 GHz at 1.0661 V, 66.6 MHz/V there |
| varactors' load on vctrl | lock band, vctrl ramped over the window in 40 ns (benches/osc.py) | 0.627 pF at the lock point |
| pump UP, DN, leakage | lecor_cp, DC sweep of vctrl 0 to vdd, UP alone, DN alone, both off | 297.4, 296.5 uA, under 1 nA at vdd/2 |
| pump's own load | lecor_cp, AC at vdd/2, both off | 0.083 pF |
| steered node | lecor_cp with UP (DN) on while a source ramps vctrl at 0.1 V/ns, nine points: current lost to the ramp over the rate | UP 0.19 pF below 0.7 V, 0.54 pF at the lock point, 1.9 pF at 1.65 V; DN 1.77 pF at 0.15 V, 0.18 pF at the lock point |
| R, C1, C2 | lecor_lf, AC 10 kHz to 20 MHz, fitted (benches/pfdcp.py) | 15.965 k, 22.016 pF, C2 in total 1.565 pF |
| reset pulse, cut | lecor_pfd into lecor_cp, edges 0.3 ns apart, then 3 ns apart armed | 187.9 ps, 1.045 ns |
| divider delay, cnt | lecor_div at 3.2 GHz from a driven clock, delay traced stage by stage from the causing ck edge | 711.7 ps; cnt every 8 ck edges, div every 32 |

The linear loop's pump current is the UP and DN mean times C2/(C2 + c_node), c_node the mean of the two steered
nodes at the lock point: a pulse that moves vctrl by dv leaves c_node·dv on the node (241.7 uA of 297.0 at tt).
bw and pm are judged where a band stands half a band step plus one count of the fifth window (3.125 MHz) above
and below 3.2 GHz at the search preset (SR-2): the lock band's curve shifted by that much. The preset is lecor_cp's
own vctrl with pre = 1, from an operating-point run in the same bench run. The bands' steps and the pick are
taken at it. plateau_v is the centre of the span where the lock band's Kvco stays above 90 % of its peak.

Where the model and lecor_pfd now differ: the edge model has no stale-state rule (it acts only after a reference
pause, which the model's runs do not hold), and its wide flag uses the cut time t_cut (1.09 ns at tt) where the
circuit's wide threshold is 0.98-1.01 ns at tt and wide changes about 1 ns after the reference edge (arm bench).
The steered-node run takes five vctrl points since the CI cuts (nine before). The loop and ripple benches find
the lock band by bisection over six band runs (the same pick as the full scan). The model bench runs every band,
which the cold start's plant needs.

### Results (schematic)
Model bench, `signoff sim signoff/lecor.toml model --corner C`, one corner at a time, the preset at 6/14 of vdd
(lecor_cp as it stands): tt 16:32, ss_hot 16:01, ff_cold 16:14 UTC. All figures are the model's, fitted to the
schematic's block runs. Jitter is an estimate. ss_hot ran before the pump sweep's repair (failure 6), whose sweep
points differ there by under 5 uV. A first tt run (15:55 UTC) with the earlier lecor_obin bias gave the same
bw and pm within 0.002 MHz and 0.01 deg (1.939 and 2.104 MHz) and jitter 0.3526 ps.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset_v (share of vdd); plateau_v | 0.7626 V (0.4237); 0.773 V | 0.7287 V (0.4261); 0.562 V | 0.7980 V (0.4222); 0.948 V |
| band picked at the preset, its frequency there | 6, 3.2114 GHz | 2, 3.1927 GHz | 12, 3.1965 GHz |
| half a band step plus one count | 21.32 MHz | 23.52 MHz | 19.47 MHz |
| band above the target: lock point, Kvco | 0.504 V, 67.4 MHz/V | 0.461 V, 86.8 MHz/V | 0.497 V, 47.5 MHz/V |
| bw_mhz, pm_deg there | 1.940 MHz, 57.55 deg | 2.289 MHz, 59.38 deg | 1.559 MHz, 50.67 deg |
| band below the target: lock point, Kvco | 1.016 V, 73.7 MHz/V | 1.152 V, 30.2 MHz/V | 1.023 V, 82.7 MHz/V |
| bw_mhz, pm_deg there | 2.106 MHz, 60.15 deg | **0.828 MHz** (row: 1.5), 52.95 deg | 2.554 MHz, 58.37 deg |
| the lock band's own point: vctrl, Kvco; bw_lock, pm_lock | 0.633 V, 83.2 MHz/V; 2.386 MHz, 58.81 deg | 0.825 V, 71.2 MHz/V; 1.948 MHz, 61.31 deg | 0.840 V, 85.4 MHz/V; 2.642 MHz, 57.69 deg |
| icp_ua, icp_eff_ua; lf_r_kohm; c2_total_pf | 295.6, 246.9; 15.965; 1.853 | 237.1, 200.2; 18.998; 1.720 | 370.8, 312.8; 13.406; 1.699 |
| jitter_ps at the lock point (estimate) | 0.3543 | 0.3770 | 0.3391 |
| shares (ps): osc pair, coupling, tail, mirror, varactor bias, passive | 0.0450, 0.0303, 0.0348, 0.1264, 0.0408, 0.0371 | 0.0566, 0.0359, 0.0261, 0.0205, 0.0467, 0.0441 | 0.0387, 0.0281, 0.0396, 0.1433, 0.0325, 0.0333 |
| shares (ps): pump, filter R, reference, detector, divider, buffers | 0.1715, 0.0660, 0.2202, 0.0834, 0.1131, 0.0206 | 0.2037, 0.0781, 0.2093, 0.1275, 0.1552, 0.0266 | 0.1292, 0.0523, 0.2279, 0.0670, 0.1106, 0.0187 |
| cpu_s, time points, ngspice runs | 538, 166,347, 46 | 560, 166,257, 46 | 565, 166,850, 46 |

With the preset at vdd/2 (first attempt, tt only, model bench 15:31 UTC): bw_mhz 2.337 and 1.260, pm_deg 58.91 and
55.06 (band 7, lock points 0.656 and 1.224 V, Kvco 81.1 and 45.0 MHz/V), jitter_ps 0.320. The loop bench's
figures (settle_agree_pct 4.96 %, agree_pct 9.81 %, loop bench 15:16 UTC) were made with the preset at vdd/2 and
band 7, and before the wire loads moved into the oscillator body. The loop bench was not rerun.

bw_min is missed at ss_hot (0.828 MHz): see failure 5 below. Row pm holds at every corner, with 0.67 degrees to
spare at ff_cold.

The planted slip tests/faults/lf_r_half.patch (the filter's R from 4 units) was run in a patched copy at tt:
pm_deg 42.84 and 32.85, bw_mhz 1.524 and 0.989 (model bench, 15:39 UTC, the same code as above), so row pm is
missed (55.06 deg unpatched). A first run (14:46 UTC) printed pm_deg 42.78 and 32.65, then the noise estimate
failed under the slip and the bench exited 1, which voided every figure. The bench now prints no jitter when the
estimate fails and keeps the loop's figures.

### Failures met
1. **Pump taken as its DC currents: the model corrected the settling run too fast.** Replay of the settling
   run's first 100 ns (scratch, tt): 1548 ps after nine cycles against 1641 ps. During the 2.2 ns UP pulse the
   pump gave 178 to 250 uA into vctrl, not 297. Cause: the UP source's drain node follows vctrl through the
   switch, and above about 1 V, where the source nears triode, it holds about 1 pF (scratch: lecor_cp with vctrl
   ramped at 0.11 V/ns gave 120 uA less than with vctrl held). That charge goes to the dummy node when the switch
   turns off. Fix in the model: each steered node's capacitance (the slew run) joins C2 while its switch is on.
   The same nine cycles then agree within 17 ps.
2. **agree_pct 19.84 % (loop bench, 14:32 UTC), 20.63 % with longer tuning runs (15:00 UTC).** The model
   corrected faster than the transistors (ten cycles: 637 to 343 ps against 637 to 392 ps). Cause: the whole
   lecor_pll's oscillator runs 2.9 MHz below the oscillator-only tuning runs at the same vctrl (scratch:
   lecor_pll with vctrl held at 1.0229 V, 3.1971 GHz from 10 ns on, against 3.2000 GHz). lecor_pll puts a 3 fF
   wire-load estimate on each tank node, and the oscillator-only body has none. The buffers are not the cause
   (whole lecor_obuf against lecor_obin: +0.05 MHz), nor the bias (lecor_bias against bench sources: +0.1 MHz),
   nor the ring's start (a kick or a 0.05 V .ic: the same frequency after 14 ns). Fix: the model's tuning runs
   carry lecor_pll's tank wire loads, read from the cell. The lock point moved from 1.0229 to 1.0661 V, and
   agree_pct fell to 9.81 % (15:16 UTC). The loads are now added in benches/osc.py's oscillator body, so every
   bench built on it (osc, the model's tuning runs, the noise estimate, ripple) carries them once. osc bench at tt
   after the move (`signoff sim signoff/lecor.toml osc --corner tt -j 1`, 16:08 UTC, before: "Bench speed"):
   fmin_ghz 2.9080 / 2.9145 at -40 / 125 C (2.9091 / 2.9163), fmax_ghz 3.5003 / 3.4954 (3.5020 / 3.4981),
   overlap_pct 48.3 / 40.7 (48.3 / 40.8), vox_max_v 1.843 at -40 C (1.841). 1.1 to 2.7 MHz lower. At 27 C:
   fmin 2.9091, fmax 3.4990 GHz, lock band 6 at 0.656 V, kvco 77.0 MHz/V. cpu_s 211, 173, 146. That run also
   carries the new lecor_obin bias (resistor and regular-Vt tail mirror). The osc bench's band-end decks at -40 C
   with and without the eight loads, the same cells (scratch, 16:35 UTC): band 15 at 0.35 V 2.90799 against
   2.91022 GHz, band 0 at 1.45 V 3.50026 against 3.50415 GHz, so the loads take 2.2 and 3.9 MHz and the new
   input stage gives back 1.1 and 2.2. The tuning runs are 12 ns long and read from 6 ns on, because a kicked
   ring reads 0.44 MHz high between 2.5 and 6 ns (scratch).
3. **Not modelled.** An oscillator-only run driven by the transistor run's own vctrl waveform ran 2.5 MHz above
   the static curve along the same vctrl (scratch, 12 to 112 ns of the 15:00 run). The varactor gates' 30 k bias
   resistors let each gate follow about a seventh of a fast vctrl step for some 10 ns, which may explain it. This
   was not isolated, and its share of the remaining 9.8 % is not known.
4. **bw_min missed with the search preset at vdd/2 (tt: 1.260 MHz).** The steep part of the tuning curves (75 to
   87 MHz/V) lies at about 0.5 to 1.0 V at tt, below V_mid = 0.9 V, so a band 21 MHz below the target at the
   preset locked at 1.22 V, where Kvco is 45 MHz/V and the UP source's node adds 0.9 pF. Fix (SR-2): lecor_cp's
   preset arms tap 6/14 of vdd (8 + 6 units), the centre of the steep part at tt (0.4237 vdd as run, plateau_v
   0.773 V). tt: 1.940 and 2.106 MHz.
5. **With the preset at 6/14 of vdd, bw_min is met at tt and ff_cold only, with 0.828 MHz at ss_hot.** The steep
   part does not follow vdd: plateau_v is 0.562 V at ss_hot (0.33 vdd), 0.774 V at tt (0.43) and 0.948 V at
   ff_cold (0.50). The varactors' C-V moves with the device corner and temperature, not only with the taps. At
   ss_hot the band 23.5 MHz below the target locks at 1.152 V (30.2 MHz/V). At ff_cold the band above locks at
   0.497 V (47.5 MHz/V, 1.559 MHz, pm 50.67 deg). Shifting each corner's lock-band curve from these runs over
   presets of 0.30 to 0.56 vdd (a scan by hand, the step held) finds no fraction that keeps both points above
   about 42 MHz/V at both outer corners (best near 0.40 vdd). Tried: 6/15 (9 + 6 units, 0.3989 / 0.3952 vdd as
   run, model bench 16:20 and 16:26 UTC): ss_hot 1.128 and 2.202 MHz, pm 58.09 / 59.23. ff_cold 1.336 and
   2.735 MHz, pm **47.72** / 58.53 deg. That misses bw_min at both outer corners and pm at ff_cold, so 6/14 stays.
   Still open. Third attempt: cp_code chosen by the loop's measured gain (DR-2's fallback): after the search, a
   count at two preset levels gives Kvco where the loop will lock, and the code steps the pump by x1.25 per step
   (up to x1.55 over code 01) where it is low. bw scales about with Kvco x Icp, so ss_hot's 0.828 MHz needs x1.8
   at this preset, more than the codes give, but about x1.33 with the preset near 0.40 vdd (1.128 MHz), where pm
   at ff_cold must then be held too (47.72 deg at 39.3 MHz/V: it falls with the loop's gain). Or a fourth varactor
   slice, which widens the steep part so that both extreme points stay on it at every corner, or a preset that
   tracks the varactors' threshold (a replica slice) instead of a fraction of vdd.
6. **Model bench failed at ff_cold: "pump sweep does not span 0 to vdd".** At 1.89 V the sweep's 38 steps of
   0.049737 V summed past vdd and ngspice dropped the last point (1.840 V was the last). Fix: the sweep stops half a
   step beyond vdd. The last point is vdd at 1.71, 1.8 and 1.89 V (tests/test_model_bench.py).

## Oscillator (lecor_tank, lecor_coil, lecor_array, lecor_osc)

First cut. Each entry: what failed, the cause, the fix. Figures are from the osc and startup benches
(schematic, the osc bench feeds the tails from bench current sources, the startup bench from lecor_bias).

### Sizes in one place
- Coil 1.5 nH a side, 3.02 ohm (Q 10 at 3.2 GHz), oxide 40 fF + 300 ohm to substrate at each end.
- Tank node at 3.2 GHz: ~1.65 pF. Fixed MIM 24 um square (~1.16 pF) a node. Amplitude ~0.41 V a side at
  normal coupling in the middle bands (0.50 V in band 0, 0.32 V in band 15).
- Cross pair nfet_01v8_lvt 20/0.15, gates AC-coupled (Cx ~89 fF, Rg 30 kohm to vb = 0.69 vdd).
- Coupling pair nfet_01v8_lvt 8/0.15. Cc ~40 fF MIM, Rb ~740 ohm res_high_po 2.85 x 5.2 um. The lead measured 48.6
  degrees at 3.2 GHz, tt (budget 45 +- 10).
- Tails nfet_01v8 L 0.3: 2 mA (x40), 0.5 mA (x20) and +1.0 mA (x40, cpl_strong) from 50 / 25 uA. The strong leg
  is now +0.5 mA (x20), see "Oxide stress at the crossings".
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
   which puts ~66 mA into each coil. The ring started at 3.2 V differential and took 4 ns to settle, with the bias
   nodes disturbed for longer. An .ic on the DC-isolated cross-pair gates (0.1 V) is too gentle: the ring took
   10 ns to grow. Fix: a forward-phased charge kick from bench current pulses (0.75 pC a stage in 50 ps, stage k
   kicked k/8 of a period after stage 0): full swing at once, steady in ~2 ns.
4. **Oxide stress of the bank switches (DR-7).** With the off-state drains biased at vb_cpl (1.30 V) the coupled
   tank swing took an off switch to |Vgs| = 1.90 V at tt with strong coupling in band 0 (over 1.95 V at ff_cold).
   Fix: the tanks export a second tap, vbb = 0.33 vdd, as the banks' off-state bias (new ports: lecor_tank vbb,
   lecor_array vb_bank). Now 1.24 V at tt.
5. **Oxide stress of the cross pair and the top varactor slice.** With Cx 206 fF (86 % of the swing at the gate)
   and vb = 0.72 vdd, the cross-pair gate reached Vgb 1.89 V at tt. The top varactor slice biased at vb reached
   Vgs 1.85 V. The limit is on the sum: gate top vb + aA and worst Vgd vdd + A - vb + aA add to vdd + A(1 + 2a),
   which must stay under 3.9 V. Fix: a ~0.7 (Cx 89 fF), vb = 0.69 vdd, top varactor tap 0.62 vdd. Now 1.73 V
   (cross pair) and 1.65 V (varactor) at tt. The largest stress in lecor_osc is the 1.80 V of its logic inverters.
6. **Tuning range too wide, then Kvco too high, then too low at the lock point.** First sizes gave 2.88-3.62 GHz
   (bank 25 % too large). With the bank and fixed C set to 2.94-3.50 GHz, Kvco at the lock point was 97 MHz/V:
   three equal slices with taps 0.22 V apart summed to a steep S-curve. With taps 0.26 V apart and W 11 the peak
   fell to 80 MHz/V, but at ~0.7 V. The search then locked band 8 at 1.03 V, where the curve had flattened to
   63 MHz/V. The top tap cannot rise (oxide), so the curve flattens above ~1.15 V whatever the sizes. Fix:
   graded slices W 6 / 11 / 16 um (lowest tap to highest): 65-84 MHz/V from ~0.55 to ~1.1 V at tt (band 6 ramp),
   31-35 MHz/V at the window's ends. Still open: the lock point lands anywhere within about +-0.25 V of where
   3.2 GHz falls in the chosen band, so Kvco at the lock point is not held to 65-85 MHz/V by construction. A
   fourth slice (the architecture allows 2-3) or a loop that measures Kvco (DR-2's fallback) would.

7. **Range at the corners: ss_hot's top and ff_cold's bottom within 2-7 MHz of the rows.** With 2.93-3.48 GHz at
   tt, ss_hot gave fmax 3.2817 GHz (row: >= 3.28) and ff_cold fmin 3.1127 GHz (row: <= 3.12): the kit's corners
   move the top band by -6.5 % and the bottom band by +6 %, more than the ~5 % in the architecture. Fix: bank
   +11 % (MIM 4.26 / 6.08 / 8.65 / 12.3 um, switches 5 / 10 / 20 / 40 um) and fixed MIM back to 23.7 um: band-end
   runs gave 3.310 GHz (ss_hot, band 0, top) and 3.089 GHz (ff_cold, band 15, bottom), ~1 % of margin each, before
   the 1 % that extraction may take from the top.
8. **Coupling lead at the corners.** With Rb 740 ohm the high-pass led by 57.2 degrees at ff_cold, 48.6 at tt and
   40.1 at ss_hot (budget 45 +- 10): poly-R times MIM spreads -24 % to +27 %. Fix: Rb 825 ohm (l 6.0 um), to
   centre the spread on 45 at tt. The spread itself stays (about +-8 degrees). Only a trimmed Rb would narrow it.

9. **Slow start at ss_hot.** The startup bench (60 ns, real lecor_bias, mismatch on) read a stopped ring at
   ss_hot: the bias cell brings the tail references up only ~30 ns after the supply there, and the ring's
   small-signal growth with strong coupling in band 8 is slow (about 20 ns a decade with bench current sources),
   so from the ~1e-4 V seed that mismatch gives the ring had not grown by 60 ns. At tt it was full in 36 ns, at
   ff_cold in 22 ns. With 150 ns, ss_hot starts forward (code 000, lags 44.5 / 90.1 / 135.2 degrees) 94 ns after
   the supply, at 0.67 V differential. The run takes 12 min. The start-up margin at ss_hot is thin: 125 C and the
   ss corner cut the cross pair's gm, and the AC-coupled gates see only ~70 % of the swing (the oxide limit).
   Bench fix: 150 ns. Design fix still open: a wider cross pair (W 20 -> ~30 um, ~+15 fF a node) for more gm at
   the same current, and a re-check of the corners' ranges and oxide stress after it.

### Results of the first cut (schematic, bench current sources in the osc bench)
| corner | fmin GHz | fmax GHz | overlap % | Kvco MHz/V (band, vctrl) | cvar pF | vox V | lead deg | run |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 2.911 | 3.501 | 46.6 | 68.9 (7, 1.07 V) | 0.63 | 1.80 | 45.5 | 547 s |
| ss_hot (ss, 1.71 V, 125 C) | 2.757 | 3.310 | 32.1 | 69.2 (2, 0.84 V) | 0.66 | 1.71 | 36.9 | 520 s |
| ff_cold (ff, 1.89 V, -40 C), previous bank and Rb | 3.113 | 3.681 | 55.7 | 81.3 (13, 0.96 V) | 0.78 | 1.89 | 57.2 | 768 s |
ff_cold with the final bank and Rb: band 15 at the window bottom 3.089 GHz (one band-end run). The whole bench was
not rerun there. vox 1.80 V at tt is the tanks' enable inverters (gate to drain = vdd). The largest analog stress
is the cross pair's Vgb (1.73 V at tt, 1.82 V at ff_cold before the last bank change). Start-up (mismatch on, real
lecor_bias, real sampler, 60 ns runs): tt forward = 1, code 000, lags 44.5 / 90.1 / 135.3 degrees, start 36 ns
after the supply reached 90 %. ff_cold forward = 1, code 000, 22 ns. ss_hot did not start within 60 ns, and with
150 ns starts forward at 94 ns (item 9). With tests/faults/cc_rb_swapped.patch at tt: backward (lag
-45.3 degrees), code 111, forward = 0.

### What was run and what was not
- The bench scripts were run by hand, with the corner's header and the cells concatenated and one or two
  ngspice at a time: osc at tt, ss_hot and ff_cold, and startup at tt, also with the fault patch. Each corner's
  other temperature end was not run through signoff, because signoff sim starts all three temperatures of a
  corner at once (six ngspice runs, more than a fair share of this machine). The extracted array was not run.
- In the osc bench the tails and buffers take bench current sources. The startup bench uses lecor_bias.
- The nwell-to-substrate junction of the varactors is not modelled (no such diode in the kit's continuous
  models). Only the varactors' own C and their source/drain junctions load vctrl.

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
3. **Pump current 60 uA instead of 300 uA.** `mult=` on a kit MOS only scales its mismatch. It does not
   multiply the device. Fix: `m=N mult=N` on every multi-finger device.
4. **UP/DN mismatch 6.9 % at vctrl = 0.35 V.** The DN sink at L = 1 has a large output conductance at
   0.3 V across it (no headroom for a cascode). Fix: DN sink fingers 9/3, UP source fingers 30/2 (same
   Vov, longer L): 3.5 % at tt. The steering switches act as cascodes near the far rail (their gates at
   the rail, sources follow), which helps at the other end.
5. **Static phase offset 73 ps in lock.** upb lagged up by 56 ps (two inverters against one), so the UP
   source floated at each turn-off and dumped its drain charge into the dummy: 25 fC lost per cycle with
   aligned edges. Fix: the up (dn) path is an always-on pass gate plus an inverter, the upb (dnb) path two
   inverters. Skew under 5 ps, 3-7 fC per cycle at vctrl = 0.9 V (static offset about 20 ps).
6. **Dummy node 114 mV below vctrl at 1.4 V.** pfet_01v8 needs |Vgs| about 1.17 V at 1 uA/um (tt). As the
   load of the buffer's NMOS pair it pushed that pair into triode above about 1.2 V, and as the PMOS input
   pair it worked only below about 0.4 V. Fix: low-Vt loads and PMOS pair (|Vgs| about 0.65 V), 50 uA tails.
   Residual: +45 mV at 0.4 V, -18 mV at 1.4 V (the buffer supplies the UP-DN difference at the dummy with
   finite gm), which leaves 17 fC a cycle at the bottom of the window (static offset about 60 ps there).

7. **Armed detector pumps the wrong way after a reference pause (arm bench, ff_cold: wrong_way_count = 30, tt and
   ss_hot: 0). First attempt. The second is point 8.** During the pause the DN flip-flop stays set (its output
   cut). The first returning reference edge sets UP and the pair clears at once, so that edge is spent on the
   stale DN. At ff_cold the loop was still 0.96 ns behind from the -3 ns step when the pause came, so the next
   divider edge arrived after the clear: DN set again and held for the rest of the period, and from then on every
   reference edge clears a DN set by the previous divider edge. The detector reads the divider 9 ns ahead instead
   of 1 ns behind and pumps DN (cut to 1 ns, about -240 fC) each cycle while the divider lags more, until it
   slips. At tt the returning edges were 86 ps apart, inside the clear, so nothing was lost. Proposed fix (gating
   only, both flip-flops keep taking edges): while arm = 1, a flip-flop held for more than half a period is
   stale. A second, longer rise delay (about 5 ns) marks it, and the other side's edge then clears only the stale
   flip-flop and keeps its own state, so the returning edge is compared with the next divider edge. The 1 ns cut
   stays as it is. With arm = 0 the detector stays a plain tri-state detector, so the band search and LOCKWAIT
   keep frequency detection.

8. **Armed detector pumps the wrong way after a reference pause: second attempt, met.** Cause as in point 7:
   the DN flip-flop held through the pause spent the first returning reference edge. The proposal of point 7
   (a second rise delay of about 5 ns marking a flip-flop held over half a period) was not built: it marks the
   state by the age of the edge that set it, so a divider leading the returning reference by less than half a
   period (its newer edges ignored by the held flip-flop) would also be called stale, and the kept UP would be
   pumped (cut to 1 ns) against a leading divider. Fix: a state is stale while arm = 1 when its delayed state
   (lu or ld, the 1 ns rise delay already there) is high and its own clock input is low (its last edge came
   over the clock's high time ago: half a period, the divider's last stage being a /2). Each flip-flop now has
   its own clear, NAND3(qu, qd, not stale-other): the other side's edge clears the stale state alone and keeps
   its own, which then meets the next edge. No new delay element. With arm = 0 the detector is the plain
   tri-state detector. The reference's duty sets the UP side's threshold (the bench's is 49 %).
   wrong_way_count after the fix: 0 at tt, ss_hot, ff_cold, sf_cold, sf_hot, fs_cold, fs_hot, ff_hot_lv
   (first attempt: 30 at ff_cold, ff_hot_lv, sf_hot).
   A divider edge that arrives while the stale state is being cleared (within about 0.4 ns of the returning
   reference edge) is lost, as before the fix. The kept UP then lasts a period and is cut (the right sign:
   the divider lags) and sets wide once (sf_hot, first cycle after the pause).
9. **wide missed DN pulses of 1.0 to 1.4 ns (scratch, tt).** The first cut sampled the flag at the
   reference edge itself and cleared it 3 gate delays later. A DN pulse that began before the reference edge
   and reached 1 ns just after it raised ld after the sample, inside the clear: counted in neither cycle. Fix:
   sample at a rise delay of the reference edge (res_high_po l = 6 into the same 5 x 5 um MIM: 0.81 ns at tt,
   0.58 ff_cold, 1.16 ss_hot, scratch): by then the reset has ended, so such a pulse has set the flag or ended.
   It tracks the cut's rise delay (same resistor and capacitor), so it ends before an UP that began at the
   edge can set the flag. wide changes 1.05 ns after the reference edge at tt (0.77 ff_cold, 1.48 ss_hot).
10. **Clear pulse too short (scratch, tt).** Three unit inverters gave a runt on the clear (1.38 V low) into
    the flip-flop used as the flag; wide stayed high once set. Fix: a longer pulse, and the flag is a NAND
    latch (clear over set) instead of a flip-flop. The pulses are now each one inverter at long L into a NAND
    (clear: L = 1, 220 ps at tt, 162 ff_cold, 316 ss_hot; set: L = 0.6, 129 / 94 / 179 ps; scratch, full
    swing), in place of chains of five and three unit inverters (12 devices fewer; the detector's simulation
    cost grows with its device count, see below).
11. **wide counted a held state twice (sf_hot, arm bench: wide_in_lock 2).** With a level-set latch a state still
    high when the clear ended set the flag again. Fix: the latch is set by a short pulse at each rise of lu
    or ld; the sampled value is the flag or the level at the sample, so a state held over a whole cycle
    still counts in each cycle. The bench leaves the cycles from two reference edges before the pause to two
    after it unjudged (the lost divider edge of point 8 is a real long UP there).
12. **Cut time grew with the new loads on lu and ld (scratch, model pfd deck, tt: 1.045 to 1.092 ns).**
    The stale NAND3 and wide's NOR load the rise-delay stage's output. A 2x output inverter made it longer
    (1.106 ns: it loads the slow node); left at unit size.
13. **Reset pulse under 150 ps at ff_cold with the split clears at 6x (scratch, model pfd deck: 148.9 ps).**
    One NAND3 per flip-flop at NMOS 4.5x gave 199.2 ps at tt (187.9 before), 6x gave 180.5 ps at tt and
    148.9 ps at ff_cold. Fix: 5x (2.1 um): 156.5 ps at ff_cold and 244.6 ps at ss_cold (156.8 and 238.9 with
    the single NAND2 before).

### Cut time and wide threshold at the corners (arm bench)

`signoff sim signoff/lecor.toml arm --corner C` (tt, ss_hot, ff_cold) and
`signoff sim signoff/crossings/lecor-crossings.toml arm --corner C` (the others), schematic, 20:58-21:18 UTC,
the final netlist:

| corner | wrong_way_count | cut_count | wide_ns (UP / DN) | cut_up_ns / cut_dn_ns | wide_in_lock / wide_missed (lock cycles) | cpu_s (arm run, ramp run) |
|---|---|---|---|---|---|---|
| tt | 0 | 45 | 0.9773 (0.9773 / 1.0053) | 1.0951 / 1.1155 | 0 / 0 (61) | 242 (arm 218, ramp 23) |
| ss_hot | 0 | 39 | 1.3908 (1.3908 / 1.4176) | 1.5825 / 1.6074 | 0 / 0 (66) | 246 (arm 214, ramp 31) |
| ff_cold | 0 | 55 | 0.6922 (0.7081 / 0.6922) | 0.7868 / 0.8037 | 0 / 0 (57) | 255 (arm 217, ramp 36) |
| sf_cold | 0 | 44 | 0.9744 (0.9744 / 0.9982) | 1.1294 / 1.1317 | 0 / 0 (61) | 256 (arm 215, ramp 39) |
| sf_hot | 0 | 50 | 0.9614 (0.9614 / 0.9947) | 1.0935 / 1.1082 | 0 / 0 (60) | 249 (arm 216, ramp 32) |
| fs_cold | 0 | 43 | 0.9847 (0.9847 / 1.024) | 1.1159 / 1.1302 | 0 / 0 (63) | 289 (arm 250, ramp 37) |
| fs_hot | 0 | 42 | 1.1091 (1.1091 / 1.1382) | 1.2353 / 1.2589 | 0 / 0 (63) | 282 (arm 246, ramp 35) |
| ff_hot_lv | 0 | 56 | 0.7969 (0.7969 / 0.8334) | 0.9216 / 0.9446 | 0 / 0 (54) | 253 (arm 222, ramp 30) |

cut_up_ns / cut_dn_ns: output pulse of a 2 ns UP / DN with arm = 1 (ramp run). wide_ns: shortest output pulse
(arm = 0) that set wide, 45 ps steps. The cut follows the rise delay's RC (res_high_po into MIM) and the
inverters' trip: it is longest at ss_hot (res_high, cap_high, slow devices, 125 C) and shortest at ff_cold.
The skewed corners sit between tt and fs_hot: the PMOS into Rd and the trip points move it by at most 0.15 ns.
The spread was there before this change (model pfd deck, scratch, lecor_pfd before: 0.740 ns at ff_cold,
1.519 ns at ss_hot, 1.045 ns at tt).

### Simulation cost

lecor_pfd went from 110 to 200 MOS devices (stale gating 20, wide 70). The arm bench's closed-loop run, both
detectors run side by side at tt (scratch, 20:52 UTC, 71831 time points each): 141 s with the detector before,
220 s now (+56 %). The arm bench per corner: about 150 s before, 242-289 s now (the closed-loop run 214-250 s,
the ramp run 23-39 s, CPU time moved by up to 20 % between runs of the same deck on this shared machine). Every
transient that carries the detector grows about the same way: pfdcp's lock run (184-210 s per temperature at tt
now, 255 and 246 s for the whole bench at -40 and 125 C), the loop bench's settling run, the model's detector
deck (10 s before, 18-20 s now), the noise estimate's detector run.

### Model pfd deck (benches/model.py's pfd_deck and read_pfd, scratch)

| corner | reset pulse before / now | cut before / now |
|---|---|---|
| tt | 187.9 / 191.7 ps | 1.045 / 1.092 ns |
| ss_cold | 238.9 / 244.6 ps | 1.543 / 1.605 ns |
| ss_hot | 224.1 / 233.9 ps | 1.519 / 1.580 ns |
| ff_cold | 156.8 / 156.5 ps | 0.740 / 0.780 ns |

### Open points (not done in this cut)
- The reference's duty sets the stale rule's threshold on the UP side (the benches use 49 %). The
  specification does not state it: the datasheet gives the range the detector was run with.
- The dummy buffer's residual offset at the window ends (point 6). A second gain stage would remove it.
- C2_mim first assumed 0.5 pF of varactor on vctrl. The oscillator bench's cvar has moved with the oscillator's
  design: 0.89-0.95 pF at tt in an earlier run, 0.61-0.67 pF in the latest (tt, 125 C and -40 C). C2_mim is now
  0.82 pF (assumes 0.64 pF). The pfdcp bench prints c2_total_pf at each corner, and C2_mim follows cvar until
  the oscillator is final. In the architecture PM stays at or above 55 degrees for C2 from 1.2 to 2.2 pF.
- The oscillator's gain at lock, as the oscillator bench measures it, moved from 95-99 MHz/V to 67-76 MHz/V at
  tt between two runs of this bench (75 MHz/V in the architecture). Icp x R is 4.73-4.74 V at tt.

## Bias, buffers, divider, dummy loads, sampler

Cells: analog/lecor_obuf.spice (with its input stage lecor_obin.spice), lecor_div.spice, lecor_dload.spice,
lecor_sampler.spice, lecor_bias.spice. Bench: benches/div.py (`signoff sim signoff/lecor.toml div --corner
CORNER`), tests: tests/test_div.py.

### lecor_obuf (for the oscillator bench and the parents)

Ports `vdd vss ip in en ib ck out`, as in the interface table.

- ip/in: tank nodes straight in (AC-coupled inside through 50 fF MIM, gate bias from ib). Input load
  13 fF a side at 3.2 GHz (small-signal `ac` at the balanced point, tt, scratch deck).
- Input stage: the bias (ib to vcm and the tail mirror), the input MIMs, the gate-bias resistors and the CML
  pair with its 600 uA tail and 1.7 k loads are the leaf cell lecor_obin (`vdd vss ip in ib cp cn`),
  instantiated as XIN. Everything a tank node sees is in it, so the oscillator-only benches load the tanks
  with lecor_obin alone (see "Bench speed"). The circuit is unchanged: the div bench at tt gave the same
  figures to the last digit before and after the split (obuf_delay_ps 137.3, obuf_duty_pct 50.61,
  obuf_power_mw 2.663). Probes of the input stage's inner nodes now go one level down (xbuf.xin.gp).
- Stage 1 seen from cp (or cn): 11.8 fF more than the CML load alone at 3.2 GHz (small-signal `ac` at the
  trip point, tt, scratch deck). In a transient the stand-in that gives the tank the same frequency as a
  whole buffer is a ~15 fF MIM (2.6 x 2.6 um), not 12 fF: the CML swing sets the pair's Miller load on the
  tank, and stage 1 is non-linear (scratch, band 8 at 0.9 V, tt: 3.15355, 3.15402, 3.15479, 3.15519,
  3.15577 GHz with none, 1.5, 2.3, 2.6, 3.0 um squares, whole buffers 3.15526 GHz).
- ib: 25 uA flowing INTO the pin (an 18 k resistor over the tail-mirror diode inside). The pin sits at
  1.25 V at tt, 1.34 V at ss_hot and 1.18 V at ff_cold (op of lecor_obin with 25 uA from an ideal source, no
  tank swing, scratch deck), so the source has about 0.37 V of headroom at ss_hot (0.27 V with the first
  cut's two-diode stack). The tail node sits at 0.49-0.52 V over the three corners.
  Eight buffers share one 200 uA net (their ib pins tied: eight equal stacks in parallel). The div bench
  runs lecor_bias into eight lecor_obuf that way (ib_buf_ua below).
- ck: ungated clock in phase with ip. out: ip-phase AND en, with en retimed by three latches on the phase
  (transparent while it is low, high, low, the last one's inverter drives the output NAND's enable input),
  so en_r changes only while the phase is low. Each latch is a pass gate from an unstacked inverter, its
  node's inverter and a clocked keeper. en enters through three inverters (the first minimum, a light load
  on the shared en net). Latency from en to out: two to three periods.
- Settling: the self-biased stage has a 4.7 ns time constant. A bench should run ~20 ns before it measures
  duty cycle. When the tank stops, ck and out settle to a DC level near mid-rail (the self-biased stage sits
  at its trip point). The sampler's clock-loss detector is built for that.
- Enable: the outen bench (row min_pulse) is the test. See "Phase spacing and output enable", second attempt.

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
200 ohm) to out rising at vdd/2, 20 fF on out. obuf_ck_delay_ps the same to ck (ck driving lecor_div).
Duty cycles from 20 ns on. obuf_power_mw is the supply of the buffer that drives a lecor_dload (its own
supply pin). dload_skew_ps = ck delay into lecor_dload minus ck delay into lecor_div (the dload also copies
one sampler input, which ck in this deck does not carry, so a few ps are expected). smp_code_* read
ord0 ord1 ord2 as a binary number (000 = 0, 111 = 7, 010 = 2, 101 = 5). smp_loss_ns is the time from the
tanks stopping to all three ord outputs high.

### Open items

- Buffer delay: 97-170 ps against a 40 ps budget. The kit's inverter is ~25 ps at fan-out 1 at tt (39 ps at
  fan-out 2, rising), so a CML stage plus two CMOS stages (ck) or three (out) cannot reach 40 ps. The delay
  is common to all eight phases. What it costs is supply sensitivity and delay mismatch (not yet measured).
- Buffer power 2.4-3.0 mW against about 1-2 mW: the 600 uA CML tail is what makes stage 1 switch cleanly.
  Eight buffers: ~21 mW against 14 mW in the power split.
- Loads on ck1..ck3: the sampler takes ck1..ck3 as inputs too, so if they also carry a lecor_dload (which
  copies one sampler input) they carry one sampler input more than ck0 (div + sampler) and ck4..ck7
  (dload). The sampler's input is one inverter (N 1 / P 2, ~5 fF). dload_skew_ps says what ~one such input
  costs (about 5 ps at tt). For equal loads the parent could leave the sampler-input copy out on ck1..ck3.
  That needs a second dummy cell or a parameter (open, for the phases bench).
- Sampler timing offset (bench, 5 ps grid): up to 17.5 ps (falling inputs, tt and ff_cold) against
  <= 10 ps. The four mode codes read right at all three corners, with >= 21 ps left to the 39 ps margin.
  Rising and falling inputs still sample ~20-30 ps apart. The XF/XG delay pair's P/N split is the knob
  (XF P 10 / N 1.5 with XG P 4 / N 5 gave equal offsets at tt, but with the older, weaker clock path
  ss_hot then lost the data pulses' width, not retried with the present clock path).
- Bias start-up was run from en rising with vdd already up (bench), and once in scratch at tt with a 50 ns
  vdd ramp and en 150 ns later (10 uA out 16 ns after en). No other initial state was forced.
- Divider above 4.6 GHz was not tested. fmax_ghz is the highest tested frequency that divides.

### Design failures met (cause, fix)

- CML gate bias from two stacked narrow nfet_01v8 diodes sat at 1.83 V at tt: no headroom for the bias's
  PMOS. Cause: narrow-width threshold rise and body effect. Fix: lvt tail diode and wider devices, giving 1.34 V.
- Self-biased inverter after a 0.55 V CML swing: ~170 ps delay, soft edges. Cause: with a partial input
  swing both devices conduct and the net drive is small. A weak cross-coupled pair between the two rails
  fought stage 1 and made it worse. Fix: 1 V CML swing (600 uA, 1.7 k), no cross pair, fan-out ~1.5.
- Enable retiming with minimum C2MOS latches took over 100 ps. The slave's node, loaded by a 10 um NOR
  enable PMOS, did not flip inside the low half-period and at ss_hot made 16 % runt pulses. Fix: gate with
  NAND(x1p, en_r) and an inverter (small enable PMOS), and let the slave drive en_r directly.
- Divider static stages did not divide: transmission gates written with gate and source swapped
  (d g s b order). Fix: pin order corrected. The TSPC and static stages then divide to 5.5 GHz with ideal
  20 ps edges at ss_hot (scratch).
- Sampler, comparison with vdd/2: sampled 40-90 ps after ck0's edge, and a falling input ~40 ps earlier
  than a rising one. Cause: a StrongARM whose input pair sees vdd/2 on one side decides a 1 fast and a 0
  slowly. Fix: compare each input with its own complement, add a delay pair on the data side for the
  latch's decision time, and size the pair so rising and falling inputs cross together.
- Sampler at ss_hot misread two modes: the outputs did not precharge in the short low phase of a slow,
  heavily loaded clock. Fix: clock driver N 6 / P 12 (and the data drivers with it), output precharge 2 um.
- Clock-loss detector: a three-inverter delay chain of L = 0.5 devices could not follow 3.2 GHz and held
  the pump window open. A node name (e1) was shared by the pump chain and a data path. Fix: minimum-L
  chain, distinct node names.
- Clock-loss detector with a stopped ring: the buffer's ck settles near mid-rail, not at a rail, which a
  logic edge detector can turn into a DC pump. Fix: a Schmitt trigger squares the clock first. The first
  Schmitt (minimum devices) did not toggle at 3.2 GHz at ss_hot, so alive was never pumped and ord read 111
  in every mode. Fix: 3 um / 1.5 um stacks with weak feedback.
- Clock-loss detection took ~30 ns at ss_hot (the bench's code window caught ord mid-transition, 1.07 V).
  Cause: detector trip ~0.55 V and 5 uA bleed. Fix: detector P 3.5x N (trip ~0.9 V), 7.5 uA bleed:
  15-18 ns after a stop in scratch runs.

### Sampler at the slow and skewed corners (cause, fix)

Figures from the schematic. "Scratch" runs are copies of the div bench's sampler decks (four lecor_obuf on
tank-like sources at 3.2 GHz into lecor_sampler, ib 10 uA, or the offset decks' ideal 30 ps pulses through
200 ohm) with the sampler's inner nodes written out. The bench runs are named by command and corner.

- Clock-loss detector never armed with a slow nfet (ss_cold, sf_cold, sf at 27 C, ss_rc_low). Cause: not
  the pump window but the clock that fed it. The input inverter (N 1 / P 2, kept small as the load each phase
  sees) drove the N 6 / P 12 second inverter at fan-out 6, so within a 156 ps half period c0b rose to only
  1.34 V at ss_cold, 1.28 V at sf_cold and 1.56 V even at tt (scratch, ideal pulses). clk then bottomed at
  0.42 V (ss_cold), 0.25 V (sf_cold), 0.09 V (sf, 27 C). The Schmitt trigger never flipped (sy 0 V, ks at vdd),
  the pump window never opened and alive stayed at 0 V, so ord read 111. Fix: four inverters a phase on the
  clock path and on each data path (N 1 / P 2 input, then 2 / 4, 4 / 8, 7 / 14), fan-out about 2 a stage.
  clk now swings -0.04 to 1.77 V at ss_cold and sf_cold (scratch).
- First try: the second inverter cut to N 3.5 / P 7 (fan-out 3.5 at both stages). At sf_cold clk rose to only
  1.53 V and spent ~75 ps low a cycle. The Schmitt's output sy reached 1.0 V. The offset decks read 111 over
  the whole grid (alive 0.43 V after 10 ns). Fix: the four-stage chain above.
- Pump window was a race of gate delays: the old pump conducted while ks = 0 and w3 = 0 (three minimum
  inverters later), a ~60 ps window whose width and height follow the P/N ratio. Fix: a bucket pump, 18 fF
  MIM filled to vdd while clk is high (XP1, gate sy) and emptied into alive while clk is low (XP2, gate ks).
  Every cycle moves 18 fF x (vdd - alive) whatever the edges' timing, and a static (Schmitt-squared) clock
  leaves one switch off. With the old Schmitt (P 3 / N 1.5 stacks) and 2 um switches, sy lagged clk by ~90 ps
  at ss_cold and the bucket emptied only ~0.34 V a cycle (alive 1.28 V at 9.5 ns). Fix: Schmitt stacks
  P 5 / N 2.5 (feedback 0.7 um), switches 3 um: alive 1.57 V at ss_cold, 1.76 V at fs_cold.
- Clock-loss time too long with the stronger pump: alive now sits 0.1-0.3 V below vdd, and with 112 fF it took
  16.4-21.7 ns (fs_cold 21.7, scratch, Ca 85 fF). The trip of the long-L inverter lies at 0.38-0.67 V over the
  corners (it follows the nfet threshold, not the P/N ratio). Fix: Ca 66 fF (5.75 um square):
  13.8-19.2 ns over nine corners (table below).
- Data-path dummy load retrimmed for the new chain: with the first dummy (N 2.8 / P 1.6) the sampling instant
  sat late, +7.5 to +17.5 ps (tt rising +12.5, ss_hot falling +17.5). N 8 / P 4.6 gave tt +7.5 / +2.5.
  N 10.5 / P 6 gives tt +2.5 / +2.5 (scratch).

Scratch table, final cell (modes: codes of fwd45 / bwd45 / fwd135 / bwd135, loss: ns from the tanks' stop to
ord = 111, arm: ns from t = 0 to the last 111 at start, offsets on the bench's 5 ps grid):

| corner | modes | loss code | loss (ns) | arm (ns) | alive before stop (V) | alive at trip (V) | offset rise / fall (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0 / 7 / 2 / 5 | 7 | 15.3 | 2.5 | 1.68 | 0.58 | +2.5 / +2.5 |
| ss_hot | 0 / 7 / 2 / 5 | 7 | 14.1 | 2.9 | 1.59 | 0.61 | -7.5 / +7.5 |
| ff_cold | 0 / 7 / 2 / 5 | 7 | 13.8 | 2.2 | 1.75 | 0.59 | +2.5 / -2.5 |
| ss_cold | 0 / 7 / 2 / 5 | 7 | 16.6 | 3.5 | 1.57 | 0.41 | +17.5 / -2.5 |
| sf_cold | 0 / 7 / 2 / 5 | 7 | 15.8 | 3.1 | 1.57 | 0.38 | +7.5 / -7.5 |
| sf, 27 C | 0 / 7 / 2 / 5 | 7 | 15.3 | 2.8 | 1.58 | 0.46 | +7.5 / -2.5 |
| sf_cold at 1.89 V | 0 / 7 / 2 / 5 | 7 | 16.1 | 2.5 | 1.76 | 0.54 | +7.5 / -2.5 |
| fs_cold | 0 / 7 / 2 / 5 | 7 | 19.2 | 2.3 | 1.76 | 0.64 | +2.5 / +2.5 |

### Divider at sf, 27 C

- cnt read wrong at 4.2 GHz at sf (1.71 V, 27 C): `signoff sim signoff/crossings/lecor-crossings.toml div
  --corner sf_cold --at temp=27` printed fmax_ghz 3.85 (cnt/8 WRONG at 4.2 GHz, right at 3.85 and 4.6 GHz,
  div/32 right at all four). Cause: q3 (cnt's node) clocked the next static stage directly, and that stage's
  transmission-gate load on q3 follows its own state, which alternates at every rising edge of q3: cnt's
  period alternated 1895.9 / 1917.0 ps (+-11 ps about 8 x 238 ps, scratch copy of the bench's 4.2 GHz deck),
  and with cnt's edge near a ck edge the edge count read 7, 9, 7, 9. Fix: a two-inverter clock buffer
  (XB3A-D) between q3 and the /16 stage, as q1 and q2 already had: periods 1904.8-1907.9 ps, counts 8 (same
  deck). The bench then read fmax_ghz 4.6 at sf, 27 C.

### Sampler's falling-input sampling instant at sf_cold, 1.89 V

- Falling inputs read 1 over the whole +-30 ps grid (the div bench's offset decks, crossing run). Cause: the
  same weak input inverter. Scratch copy of the offset deck at sf_cold, 1.89 V, inputs at 0 ps, edge times at
  vdd/2 after ck0's rising edge: the data path's first node d1b fell at +28 ps for a rising input but rose at
  +85 ps for a falling one (P 2 um into fan-out 6), and e1 crossed at +67 and +107 ps, 40 ps apart, against
  clk at +83 ps. Fix: the four-stage chain. e1 now crosses at +119 ps (rising) and +127 ps (falling) against
  clk at +129 ps, and the bench reads +7.5 / -2.5 ps there.
- The sampling instant at ss_cold reads +17.5 ps for rising inputs (-2.5 falling), +12.5 at ss_rc_low. The
  rise-fall split changes sign from cold (+20 ps at ss_cold) to hot (-15 ps at ss_hot), so no fixed P/N split
  of the delay pair centres both: open against the 10 ps of the architecture's interface table.

Stopped ring held at any DC level:

Scratch DC sweep of ck0 from 0 to vdd in 2 mV steps (ck1..ck3 static), final cell, at tt, ss_hot, ss_cold, sf_cold,
sf_hot, fs_cold and fs_hot (ff_cold did not converge in 7 minutes and was stopped): alive stays at or below 3 mV
and ord0 at vdd for every level. sy and ks sit at a rail at every step (the Schmitt trigger snaps within
one step), so the bucket's switches are never both on.

## Noise estimate

Jitter and phase noise are estimates: ngspice has no periodic noise analysis and its devices are silent in
transient. `estimate()` in model/noise.py makes its own block runs at the corner and lock point it is given,
refers each source to where it enters the loop, shapes it by the linear loop of model/linear.py (oscillator by
1/(1+G), pump and R as current on vctrl and the reference by NG/(1+G), detector and divider as timing at the
detector input by G/(1+G), buffers straight) and integrates from 10 kHz to 40 MHz at 3.2 GHz. It writes the
spectra by source to noise.json. `python -m model.noise plot JSON PNG` draws them (doc/plots/phase_noise_tt.png).

### Sources and how each is referred
| source | run (schematic, at the corner) | referred as |
|---|---|---|
| cross pair, coupling pair, tails (osc_pair, osc_coupling, osc_tail) | a short run for the frequency, then one transient of two oscillator copies sharing time steps, one kicked: 8 kicks at spread phases at each of four nodes (32 in all) of the ring (tank node 10 fC, tail and coupling tail 8 fC, coupling gate 2 fC, 4 ps each); `.noise` of each device with its terminals held at 16 bias points of a cycle | impulse sensitivity of its drain less that of its source (three harmonics fitted); white noise weighted by its square over the cycle, flicker by its mean; four tanks |
| tails' slow noise, mirror diodes (osc_tail, osc_mirror) | the same transient: a 1 % step of each tail reference after the kicks | measured pushing, Hz per A |
| coils, bank, Rb and the other passives (osc_passive) | `.noise` of the oscillator with its tails off, every tank node and coupling gate held | current into tank 0's holders near 3.2 GHz, white |
| varactor gate bias (osc_varactor_bias) | `.noise` of the same deck at tank 0's six varactor gates | bound: Kvco²/8 times the noisiest gate's voltage noise |
| pump | `.noise` of lecor_cp with UP and DN on, vctrl held; the reset overlap from a detector transient | current on vctrl: white times the duty, flicker times its square |
| filter R (filter_r) | `.noise` of lecor_lf, vctrl held | current on vctrl |
| detector, divider, buffers | transients (detector in lock into the pump; divider clocked by a buffer from a tank-like sine); every rail-to-rail net's last mid-rail crossing before the output edge, with `.noise` of the devices on it at that bias | per net S t_c / (2 I²) white and t_c² S_fl / I² slow (t_c its time from the rail at its slope, I its net device current); the buffer's CML stage by its output noise over its slope |
| reference | stated | -130 dBc/Hz at 10 kHz falling 10 dB a decade to a -150 dBc/Hz floor |

Not counted: lecor_bias's noise (the oscillator runs take bench current sources). The slow noise of the
cross-pair and coupling-gate bias resistors (their noise near the carrier is in osc_passive). The ladder taps'
correlation between varactor gates (the bound takes the gates as independent). The pump's noise while it is
steered to its dummy.

### Failures met (cause, fix)
- Kick response read on the kicked tank alone: tank 0 jumped 360 fs after a 10 fC kick and relaxed to about
  80 fs over 7 ns while the other three tanks took their share. Fix: the ring's phase is the mean of its four
  tanks, which settles within a cycle (90 fs, then 85 fs after 7 ns).
- Scatter of ±1e11 rad/C on the tail node's sensitivity: the first reading pooled every crossing in a window,
  so a tank with two crossings counted twice while the tanks still differed by 300 fs. Fix: each tank's last
  crossing before the read, then their mean. The fit's residual fell to 4-13 % of the sensitivity (the
  coupling gate, kicked with 2 fC, stays at 20 %).
- The bias steps read their baseline within 1.2 ns of the last kick (too few crossings, kicks still
  relaxing). Fix: 3 ns without kicks before the first step.
- The tail's sensitivity to slow current from the kicks' mean (1.6e10 rad/C) was about five times the pushing
  that a 1 % reference step gives (kicks are read 0.7 ns apart, before the amplitude and bias nodes settle).
  Fix: slow noise of the tails through the measured pushing.
- `benches/model.py` hid the model package when the bench folder came first on the path. Fix: the estimate
  puts the bench folder after the project root.
- A device on two nets that crossed in one window got one key twice in the logic harness ("device already
  exists"). Fix: keys by net and device.
- Kicks scheduled for an assumed 3.2 GHz: at a point running at 3.186 GHz (ff_cold) each node's kicks stepped
  0.023 of a cycle instead of 1/16 and covered a third of it, and the four-harmonic fit extrapolated the
  oscillator's share to 3 ps. Fix: a short run measures the frequency first, and the estimate fails when a
  node's kicks leave more than 60 degrees of the cycle unsampled.

### Checks
Half the kick charges (by hand, tt, band 7, vctrl 1.0 V, with the kicks still scheduled for 3.2 GHz) moved the
sensitivities' rms by 1 % (tank node), 3 % (tail), 4 % (coupling tail) and 1 % (coupling gate): the kicks are
small enough to stay linear. The estimate is deterministic: two runs of the same point gave the same total to
six digits.

### Results
Two runs at tt, both estimates on the schematic: the model bench (`signoff sim signoff/lecor.toml model --corner
tt`, 15:30 UTC: band 7, vctrl 1.066 V, 3.2068 GHz, the fitted loop at the lock point: Icp 241.7 uA effective, R
15.97 kohm, C1 22.02 pF, C2 1.565 pF, Kvco 66.6 MHz/V, bandwidth 1.89 MHz, the bench took 550 CPU seconds in all),
and `estimate()` run by hand with the corner's models and the cells at band 7, vctrl 1.000 V (3.2022 GHz) with the
architecture's nominal loop (Icp 300 uA, R 16 kohm, C1 22 pF, C2 1.5 pF, Kvco 70 MHz/V): 278 CPU seconds, of which
the impulse sensitivity run is about 230.

| source | model bench (fs rms, 10 kHz-40 MHz) | by hand, nominal loop (fs) |
|---|---|---|
| reference | 211 | 220 |
| pump | 165 | 146 |
| divider | 105 | 114 |
| detector | 77 | 84 |
| filter R | 60 | 55 |
| oscillator: cross pairs, mirror diodes, passives, varactor bias, coupling pairs, tails | 48, 47, 40, 36, 32, 32 (97 together) | 43, 47, 36, 33, 29, 29 (90) |
| buffers | 20 | 20 |
| total | 320 | 318 |

doc/plots/phase_noise_tt.png draws the model bench run's spectra. The hand run's spectra taken through the loops
at the two extreme lock points that the search allows (model bench, tt: 0.656 V with 2.34 MHz of bandwidth, 1.224
V with 1.26 MHz, `reshaped()`, no new runs) give 334 and 312 fs.

Against the budgets (model bench): in-band sources 304 fs (budget 600), oscillator 97 fs (400), buffers 20 fs
(300). The total 0.32 ps against the 0.8 ps target and the specification's 1.5 ps (1.2 ps stretch). Per edge, the
detector's two paths take 278 fs rms, the divider 374 fs and a buffer 121 fs (the per-net charge estimate counts
every net that crosses in the window, so it is likely high). The impulse sensitivity of the tank node peaks at
2.0e11 rad/C (a single tank of 1.65 pF at 0.41 V would give 3.7e11 for the ring of four). The tail node's is
mostly at twice the carrier (8.5e10 rad/C). The 1 % reference steps gave 1.5e10 Hz/A (regeneration) and
1.6e10 Hz/A (coupling) in the model bench, 1.9e10 and 1.8e10 by hand. The pump's current noise with UP and DN on
and vctrl held peaks 30 times over its floor at 31.6 MHz (an inner loop of the pump rings there). It is in the
estimate as measured and costs little at 40 MHz and beyond the loop's bandwidth.

The same hand runs at the other corners, with corner headers written here after the tt header's pattern (ss:
1.71 V, 125 C, high R and C, ff: 1.89 V, -40 C, low R and C), the nominal loop and points near 3.2 GHz:
ff_cold band 13, 0.95 V (3.186 GHz) 324 fs (mirror diodes 129 fs, their coupling pushing 6.9e10 Hz/A).
ss_hot band 2, 0.85 V (3.208 GHz) 363 fs (divider 170 fs, detector 139 fs: per edge 552 and 445 fs rms). 269-282
CPU seconds each.

### Supply ripple (stretch row supply_pj)

benches/ripple.py measures, at the corner and the fitted lock point, the oscillator's pushing (two oscillator
copies with lecor_bias, on vdd ± 10 mV), a buffer's delay and the divider's delay against their supply, and
takes each through the fitted loop at 1 MHz for 20 mV peak to peak. pj_pp_ps adds the three peak to peak.
Bench runs (`signoff sim signoff/lecor.toml ripple --corner CORNER`, 15:39 and 15:59 UTC, tt band 7 at
1.066 V, ss_hot band 2 at 0.839 V, 324 and 316 CPU seconds with the fit), schematic. ff_cold was not run: the
fit it imports stops there on the pump sweep (the model bench fails the same way).

| part | sensitivity, tt / ss_hot | periodic jitter pk-pk, tt / ss_hot |
|---|---|---|
| oscillator | -28.8 / -25.7 MHz/V | 25.4 / 21.5 ps |
| divider | -651 / -850 ps/V | 14.9 / 18.7 ps |
| buffer | -115 / -133 ps/V | 2.3 / 2.7 ps |
| sum (pj_pp_ps) | | 42.6 / 42.8 ps (stretch row 1 ps) |

Most of the oscillator's pushing is the varactor bias: the ladder taps are fractions of vdd (0.475 vdd on average)
while the wells sit on vctrl, so a supply step acts like a vctrl step of the other sign. A scratch run with the
ladder's top on a fixed 1.8 V (a modified copy of lecor_tank, tt, band 7 at 1.000 V, the ripple bench's oscillator
deck run by hand) gave +7.2 MHz/V against -32.4 MHz/V with the ladder on vdd at the same point, so the taps carry
about -40 MHz/V. The divider's delay follows its supply as CMOS logic does. The stretch row needs a regulated
supply for the oscillator's bias and the divider, or varactor taps referred to ground. Neither is in this cut.

## Phase spacing and output enable

Benches benches/phases.py (row spacing) and benches/outen.py (row min_pulse). Measurement tests
tests/test_phases.py and tests/test_outen.py. All figures are from the schematic.

### Bench form
- phases: lecor_osc, eight lecor_obuf with 20 fF (MIM) on each ph, lecor_div on ck0, lecor_dload on ck1..ck7,
  lecor_sampler on ck0..ck3, lecor_bias feeding the tails, the buffers and the sampler, wired and wire-loaded
  as in lecor_pll. out_en at vdd. vctrl a bench source at the run's own lock point.
- outen: the same without divider and sampler: a lecor_dload on every ck (the replica of a divider and a
  sampler input), the sampler's bias into a kit diode. out_en comes from a PWL source through 50 ohm and
  20 fF into two kit inverters (N 1 / P 2, N 2 / P 4) and 10 fF of wire to the eight buffers.
- Lock point (both benches): short runs (6 ns) of the oscillator with the buffers' input stages (lecor_obin)
  and bench tail sources: bands 4 and 12 at the window centre, then the band nearest 3.2 GHz there, then
  secant steps on vctrl to within 2 MHz. Four runs of about 2.6 CPU seconds at tt. The full deck then runs
  up to 3 MHz lower (3.1984-3.2002 GHz over the 20 samples at tt, 3.1969 GHz at ss_hot).
- Start: operating point, then the forward-phased charge kick of the osc bench.
- Mismatch: signoff runs a row with samples = 20 at tt alone. Each sample's header loads the kit's tt_mm
  section (MC_MM_SWITCH=1) with `.option seed=N`, N = 1..20 = SIGNOFF_SEED. The phases bench reads both from
  the header, fails if they disagree, and prints mismatch = 1 (0 for a nominal header).
- spacing_err_deg is read from each ph's rising crossings of vdd/2, with the period taken from ph0's. Each
  phase's position is the circular mean of its edges over the window, the spacing from ph_k to ph_k+1 (ph7 to
  ph0 last) is taken modulo the period, and the figure is the worst |spacing - 45|. tank_spacing_err_deg is the
  same on the tanks' differential zero crossings.
- min_pulse_pct: every interval between successive vdd/2 crossings on each ph, from one period before the first
  toggle to the end, as a share of the ring's period. An excursion that leaves a rail's band (25 % of the
  supply) and returns without crossing vdd/2 counts as a pulse of 0. Toggles every (2 + 1/32) periods, 40 of
  them: each disable and each enable 1/16 of a period later than the last, 20 of each, so at least 16
  positions each even with the period 0.1 % off. off_gap_pct / on_gap_pct print the largest gap between the
  positions (ideal 6.25).

### Settling (phases)
Buffered spacing error of one mismatch sample (seed 3, tt, 40 ns after the operating point, by hand with the
bench's deck), in windows of 2.5 ns:

| window from | 1 ns | 4 ns | 6 ns | 8 ns | 10 ns | 13 ns | 14-37 ns |
|---|---|---|---|---|---|---|---|
| spacing_err_deg | 2.93 | 2.94 | 2.79 | 2.72 | 2.66 | 2.63 | 2.63-2.67 |

The single slow part is the buffers' self-biased stage 1 (48 k x 98 fF, 4.7 ns, about 2.8 ns in closed loop).
The bench settles 10 ns and measures 2.5 ns (8 cycles): 12.5 ns, about 50 CPU seconds of 64 a sample. Out duty
cycles settle within 0.05 % by 8 ns (same run), which the outen bench uses. A nominal run (no mismatch, tt) reads
0.062 degrees: the 6.25 ps time grid (the pattern repeats every four pairs, 39.06 / 6.25 = 6.25 steps). The
same run shows that the unequal ck loads (ck0: divider and sampler, ck1..ck3: dummy and sampler, ck4..ck7:
dummy) do not reach ph: ph_k and ph_k+4 spacings agree within 0.001 degree, so lecor_dload is left as it is.

### Results, phases (row spacing, limit 5 degrees)
`signoff sim signoff/lecor.toml phases --corner tt -j 2` (20 samples, 14:42 UTC): band 7, vctrl 1.042-1.061 V.

| figure | least | most | over 5 | sigma of all 160 spacings |
|---|---|---|---|---|
| spacing_err_deg | 2.14 | 7.88 (sample 2) | 4 (samples 1, 2, 4, 16: 5.02, 7.88, 5.90, 5.61) | 2.08 deg |
| tank_spacing_err_deg | 0.15 | 1.64 | | 0.62 deg |

CPU 46-91 s a sample (1275 s for the 20), 4512 time points, five ngspice runs each.

### Failure: spacing 7.88 degrees (open)
The buffers, not the tanks. Scratch runs of sample 2's deck (tt, seed 2) in which chosen buffer devices use
copies of the kit's device models with MC_MM_SWITCH at 0 (the random draws stay in order):

| buffer devices with mismatch (every other block keeps its own) | spacing_err_deg | tank_spacing_err_deg |
|---|---|---|
| all (sample 2 as run) | 7.88 | 0.76 |
| none | 0.40 | 0.33 |
| all but lecor_obin | 2.42 | 0.33 |
| XMB1, XMB2, XMT, XCB1 | 5.47 | 0.81 |
| XMT | 3.08 | 1.00 |
| all, with XMT m=24 mult=24 and XM1/XM2 m=2 mult=2 | 4.84 | 0.36 |
| XMB2 and XMT, multipliers as in the row above | 0.87 | 0.41 |
| XMB1 | 1.99 | 0.35 |
| CML pair and loads, multipliers as above | 1.15 | 0.28 |
| stage 1 | 1.18 | 0.33 |
| NAND and output inverter | 1.40 | 0.33 |
| all, multipliers as above, XMB1 4 / 0.6 (16x area, same W/L) | 4.00 | 0.33 |
| all (multipliers as drawn), eight separate 25 uA bench sources in place of the shared ib_buf | 5.57 | 0.87 |

Causes: (1) lecor_obin's tail XMT is written m=24 without mult=24 (XM1/XM2 m=2 without mult=2), so the kit
draws one finger's mismatch for the whole device, sqrt(24) too large (the slip met in the pump, point 3 of the
detector and pump's failures). Its tail current then moves each buffer's delay and, through the input pair's
capacitance, its tank's phase.
(2) With the multipliers right the buffer's delay mismatch is still spread over every stage: sample 2 reads
4.84 degrees. XMB1 (1 x 0.15, the CML gates' bias) is the largest single share. The budget asks for buffers
within 1 degree (delay sigma 0.2 ps). The 20 samples give a spacing sigma of 2.08 degrees, about 1.3 ps of
delay sigma a buffer. Fixes tried: none in the cells (scratch copies only, above). To be done in lecor_obin
and lecor_obuf: mult= on every multi-finger device, larger XMB1, and larger devices on the edge path (stage 1,
NAND, output inverter) or a shorter path. The sharing of ib_buf is not the cause (separate sources: 5.57).

### Results, outen (row min_pulse, limit 40 %)
`signoff sim signoff/lecor.toml outen --corner C -j 2`, one corner at a time (40 toggles, 15:10-15:20 UTC):

| corner | min_pulse_pct | where | toggles | pulses | runts | on_share % (min-max) | off / on gap % | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 20.40 | ph6, high, after an enable | 40 | 704 | 0 | 50.5-54.3 | 6.08 / 6.09 | 74 |
| ss_hot | 9.49 | ph5, high | 40 | 886 | 0 | 63.2-67.0 | 5.88 / 5.88 | 90 |
| ff_cold | 29.75 | ph6, high | 40 | 718 | 0 | 51.8-54.3 | 6.19 / 6.20 | 139 |

on_share: rising edges per ring cycle over the toggles, 50 % when each enable and disable takes the same
number of cycles. At ss_hot the disables often take one more (the master's slow pull-up below).

An earlier form with 32 toggles read 35.73 % (tt), 16.01 % (ss_hot) and 47.56 % (ff_cold): the narrowest pulse
depends on where the toggles land, and a finer grid of positions would find narrower ones, down to runts.

### Failure: enable retiming passes mid-level enables (open)
Traces of Xob6 at tt (the 20.40 % pulse, the bench's deck with inner nodes written): out_en rose during ph6's high
half (about 120 ps from 10 to 90 % into the eight buffers). The master latch, transparent, took mb from 1.73 V
only to 0.65 V before the phase fell, and its minimum-size keeper did not restore it (mb stayed at 0.46-0.79 V
through the low half). The slave passed that level on: en_r reached 0.97 V, not vdd, and drifted to 0.41 V under
its own keeper during the next high half, so the NAND's pull-down was half on and out rose only to 1.27 V: a 20 %
pulse. A disable at tt did the same through the master's pull-up (P stack 2 / 2 um of pfet_01v8), ending mb at
1.0 V (traced in a first hand run of 32 toggles with the phases bench's clock loads: 41.06 %, ph0). At ss_hot many
positions give short pulses (75 pulses under 47 % in the run above). An out_en driver four times as strong (N 8 /
P 16) at ss_hot still gave 13.3 % (32 toggles), so the latches, not the edge, are the cause. Fix (in lecor_obuf,
not tried): a master that settles within a small part of the half period and a regenerative keeper that resolves a
partial level before the slave opens (or a second retiming stage), so en_r is always at a rail. The spacing of the
master's closing and the slave's opening also bears on it.

### CPU
phases: about 64 CPU seconds a sample, 21 minutes for the 20 samples. outen: 74-139 s a corner, about 5 minutes
for the three. Shorter settling (8 ns) would save about 16 % of phases and read 0.08 degree off in the sample
above.

### Second attempt: spacing (lecor_obin, lecor_obuf)
Delay spread of one buffer, scratch design bench: sixteen buffers in one deck on one differential 3.2 GHz
sine (1.5 +- 0.4 V through 100 ohm each), ib pins tied to one 400 uA source, each ck into a lecor_dload, 22 fF
on each out. tt_mm, seed 2, 11.5 ns settled, 2.5 ns measured. Sigma of out's rising-edge delay over the
sixteen. Groups switched off with copies of the kit's models at MC_MM_SWITCH 0 (draws kept in order).
Schematic. Sixteen draws a figure, so each sigma is good to about 20 %.

| devices with mismatch | out delay sigma, ps |
|---|---|
| all, first cut with mult= added | 0.70 |
| all but lecor_obin | 0.40 |
| bias of the first cut (XMB1 replica 1 x 0.15 lvt, XMB2, XMT lvt 8 / 0.3) | 0.78 |
| bias, an 18 k resistor over a 4 / 1 nfet_01v8 mirror (as drawn now) | 0.12 |
| CML pair | 0.07 |
| loads 0p69 x 2.5 (first cut) / 1p41 x 6.2 / 2p85 x 13.7 (as drawn now) | 0.32 / 0.14 / 0.06 |
| input MIMs, gate-bias resistors, XCB1 | 0.003 |
| stage 1 / NAND / output inverter / latches / ck driver | 0.38 / 0.31 / 0.22 / 0.02 / 0.04 |
| stage 1, NAND and output inverter: first-cut sizes / 1.25-1.5x, lvt (as drawn now) / nfet_01v8 | 0.50 / 0.42 / 0.58 |
| all, new input stage, first-cut output side / as drawn now (before the retiming change) | 0.66 / 0.59 |

Causes: the eight ib pins share one net, so each bias stack's Vt (the 1 x 0.15 replica above all) set its
share of ib and hence its tail current (delay -0.076 ps per 1 % of ib, first cut, -0.008 ps per 1 % now). The
load resistors' mismatch moves the CML RC, which sets the edge. Changes: mult= on XMT, XM1, XM2 (and in
lecor_bias XM2, XO1-XO3, lecor_sampler XNB1, XNB2). XMB1 replaced by XRB (18 k, 0.45 V) and XMB2/XMT
nfet_01v8 4 / 1 (tail current within 3.6 % of the first cut's at tt, op). XRL 2p85 x 13.7 (about 2.5 ps
slower). Stage 1 N 5 / P 10, NAND 6 / 6 / P 6, output inverter 4.5 / 9 (all lvt N, about 6 ps faster,
+0.3 mW a buffer with its dload in this bench). Regular-Vt N devices (better Pelgrom constant) were slower
and spread more.

`signoff sim signoff/lecor.toml phases --corner tt` (schematic):

| run | samples | spacing_err_deg | over 5 | tank_spacing_err_deg | CPU s a sample |
|---|---|---|---|---|---|
| first attempt | 20 | 2.14-7.88 | 4 | 0.15-1.64 | 46-91 |
| --samples 4 -j 2, changes above with the retiming of attempt (c) below | 4 | 0.82-1.78 (sample 2: 0.82) | 0 | 0.32-0.50 | 68-73 |
| -j 1, with the retiming of attempt (e) (keepers N 1.5 / P 3) | 20 | 0.98-3.52 (sample 18) | 0 | 0.09-0.72 | 53-79 |

The 20-sample run is of the cells before the keepers went back to minimum (last change below). en is held
high there, so only the keepers' clock gates (about 1 um a rail less) differ. Sigma of the worst spacing
over the 20 samples: 0.63 degree. The buffers' budget (1 degree, delay sigma 0.2 ps) is not met: the scratch
bench gives about 0.6 ps a buffer. The rest is stage 1's trip-point offset over its input slope and the
NAND and output inverter.

### Second attempt: enable retiming (lecor_obuf)
Scratch vernier: 32 buffers on the sine above, each with its own en driver (50 ohm, 20 fF, kit inverters
N 1 / P 2 twice, 5 fF), disabled and enabled at k/32 of a period (k = 0..31). Narrowest pulse on any out,
% of the period. Then `signoff sim signoff/lecor.toml outen --corner C -j 1` (schematic).

| attempt | retiming | scratch tt / ss_hot | outen bench |
|---|---|---|---|
| first cut | C2MOS master and slave, minimum keepers | 28.7 / - | 20.40 tt, 9.49 ss_hot, 29.75 ff_cold |
| (a) | same, master N 1.5 / P 3, keepers N 1 / P 2 | 49.0 / 43.2; a runt at 0.852 of a period (finer grid) | not run |
| (b) | three C2MOS latches (low, high, low) | 48.7 / 29.9 | not run |
| (c) | (b) with L2 a pass gate from L1's inverter | - / 48.4 (and a finer grid) | 47.62 tt; ss_hot a runt (ph0) |
| (d) | (c) with en through two inverters | - / 48.6 | ss_hot 27.86 |
| (e) | all three latches pass gates from unstacked inverters, en through three inverters, keepers N 1.5 / P 3 | - / 48 (en with 60 fF) | 47.33 tt, 46.85 ss_hot; ff_cold no operating point |
| (f) | (e) with minimum keepers (as drawn) | not run | 46.88 ss_hot (0 runts); ff_cold: no operating point (source stepping failed), stopped after 12.5 CPU minutes; tt not rerun |

Failures met: (a) a near-metastable master closed at a mid level. (b) at ss_hot the stacked P pull-ups of
L1 and L2 took most of a half period, so L1 closed at a mid level and resolved late. (c) in the bench the
eight L1 inputs (4.5 um each) slowed the shared en to about 300 ps, L1 closed mid-level and the chain
passed it on. (d) traced in the bench's deck at ss_hot (Xob6): each latch took most of its half period
(L1 to 1.2 V, L2 to 0.35 V, L3 to 0.73 V at their closing), so en_r sat at 0.73-0.94 V while the phase rose
(27.9 % pulse). (e) fixed the drive, but at ff_cold ngspice found no operating point (gmin and source
stepping failed, the transient op had not finished 3 ns in 10 CPU minutes): with stage 1 at its trip point
every latch is half open and the strong keepers make each a bistable. Minimum keepers (f): source stepping
converged in an op-only copy of the bench's ff_cold deck, but in the bench's own run it failed again and
the transient op was still running after 12.5 CPU minutes (stopped). Open: the ff_cold operating point.

div bench at tt after all the changes above (schematic, `signoff sim signoff/lecor.toml div --corner tt -j 1`,
281 CPU s): obuf_delay_ps 133.2 (137.3 before), obuf_ck_delay_ps 109.2 (96.8: more latch clock and dummy load on
x1n), obuf_duty_pct 52.0 (50.61), obuf_ck_duty_pct 49.18, obuf_power_mw 3.001 (2.663), ib_buf_ua 200,
sampler_ok 1, smp_loss_code 7, fmax_ghz 4.6. Eight buffers: about +2.7 mW, so the loop's 52.1 mW at tt becomes
about 54.8 mW (estimate from obuf_power_mw x 8, the loop bench was not rerun). The osc bench was not rerun.

## Logic (rtl/, tb/, model/plant.py)
The sequencer, count windows, lor and registers are described in "Lecor logic: reference". The logic's bench
(bench logic, no corners) runs the reset test in Icarus and 39 cocotb cases around model/plant.py, the analog part
as the logic sees it, built from the model bench's fitted figures of each corner (tests/cases/plant_*.json,
generated by tb/plant_cases.py from the whole sign-off run of commit 7956c43). Figures below: RTL in Icarus with
the plant (model), by hand unless a sign-off run is named.

### Failures met (cause, fix)
| failure | cause | fix |
|---|---|---|
| the div_clk and cnt_clk domains stayed X through reset (a cold start hung in LIVE) | their reset synchronisers took rst_n itself; with those clocks stopped and rst_n low from time zero no event cleared them | both domains take the clk_ref domain's synchronised reset as their asynchronous input: it asserts with rst_n and is a real edge by the first clk_ref edge (reset test: reset_x = 0) |
| ORDER passed in one cycle | the count of consecutive forward codes ran in every state and reached 8 in LIVE | it counts only in ORDER after the settling wait |
| lor would never clear during the search | with strictly consecutive good samples, a divider off the reference's frequency repeats a sample now and then | lor clears after 64 samples with a reference edge and no 8-sample gap among them |
| a held vctrl drifted 55 mV under 1 uA for 1 us, the plant's test expected 42 mV | the test took the charge over C1 + C2 only; vctrl also carries the leakage's drop across R | the known answer has both terms (model/edge.py's filter_step in closed form) |
| the manual-band case searched although CTRL.manual was written | the bench's bus writes fell inside reset and were lost | the bench writes once the bus is live (three clk_ref cycles after release) and checks every output known there |
| one Icarus process slowed as it ran on through many cases (a case 0.17 s alone, 7 s as the 29th) | measured: the same case repeated slows about 10 % a repeat in one simulator process | cases run in groups of six, one process a group, two at once: 86 to 121 CPU seconds for all 39 |
| with groups side by side, one group's cases never ran and another's ran twice | cocotb's runner keeps a run's settings on the runner object, which two threads shared | each process gets its own copy of the built runner |
| a planted fault (void windows counted in LOCKED) passed the gap cases | each case ended before the window holding the gap was decided | the gap cases judge two windows past the gap |
| a failed case made the runner exit the interpreter, so the cold-start runner raised nothing | cocotb's runner exits on a failed case under pytest, and on a simulator error always | the exit is caught; the result files decide (a case with no record is a failure, no result file an error) |

### Checks of the bench itself
The following slips were each planted on a copy of rtl/ (not committed, except the fault that signoff plants,
tests/faults/search_inverted.patch), and each made at least one case fail:

- the LOCKED row with arm = 0,
- the fifth count taking the farther band,
- lor not freezing band and cp_code,
- wide ignored for lock,
- the tails left on in RESTART,
- void windows counted in LOCKED,
- the search's comparison inverted.

### Cold start (model with the RTL)
Lock comes only at the end of a count window, so the cold start moves in whole windows: 14.975 us at tt,
ss_hot and ff_cold on the tests/cases parameter sets (bands 6, 2 and 12, tb/coldstart.py by hand), 23.975 us
with three order restarts by the same runner, 23.175 us in the logic bench's case with three restarts (DR-9, whole
sign-off run of f3228c5). The model bench's own cold start (its live fit and start-up deck) gave 14.975 us at
each corner in that run. LOCKWAIT takes three windows at each corner, one while the loop settles and then two
good ones. The budget differs from the architecture's in that LIVE is one whole window (1.38 us) and a restart
costs 2.2 to 3.0 us.

## The drawn array (layout/array.py, signoff/array.toml)

lecor_array is drawn by one gdstk script: four copies of one stage section (its bank, its Cc/Rb pair and taps)
turned by 90 degrees about a centre square that holds the four bias inverters. Cc and Rb sit at the receiving
stage, beside its coupling-gate ports, so the long routes (tank K+1 to stage K's Cc, 214.13 um each, 8 via4 each,
printed by the script) lie on the tank side. Every route crosses its pair once in the corner notch (one wire on
met5 over the other's met4 bridge). The wrap link (tank 0 to stage 3, crossed in the schematic) takes the same
crossing drawn unswapped. Bits run in the same order in every bank, and each section's n half mirrors its p half.
`make layout` builds build/gds/lecor_array.gds and doc/plots/layout_array.png. The sign-off's DRC (the kit's
KLayout deck and Magic's full rules), LVS (netgen on Magic's extraction) and extraction run in signoff/array.toml,
with the coupling-lead row on the extracted array alone (benches/lead.sp). In signoff/lecor.toml the array has its
layout key, so every bench that holds it simulates Magic's extraction (capacitance only). The wire-load estimates
that the drawing now holds (lecor_osc's tank-node and coupling-gate MIMs) are gone, and lecor_pll keeps its
estimates for the tank-to-buffer routes, which are not drawn.

### Range widened first (schematic, DR-4)
The drawing was expected to take about 1 % from the top band. Before it, the schematic left 0.9 % at the top
(3.310 GHz, ss_hot) and 0.8 % at the bottom (3.096 GHz, ff_cold). Sizes now: banks Cb 4.65 / 6.65 / 9.49 /
13.49 um (switches 5.5 / 11 / 22 / 44 um). Varactors three slices a side on taps 0.36 / 0.55 / 0.725 vdd (W 20 /
10 / 23 um, L 0.5, Ca 15.1 / 10.62 / 8.37 um, ladder 75 kohm). Cross pair W 26 with Cx 7.4 um. Fixed MIM 22.6 um.
The filter's C2 MIM 13.95 um (0.40 pF: the varactors now load vctrl with 0.9 to 1.5 pF).

| failure | cause | fix |
|---|---|---|
| ring did not start within 150 ns at ss_hot (startup bench, band 8) | the wider range put 20 % more C on the MSB and more varactor load on the tank, and the on MSB switch stays lossy while its channel, lifted by the supply's rise, discharges through its 50 kohm bias (about 40 ns) | cross pair W 20 -> 26 with Cx 6.5 -> 7.4 um (same coupling ratio, same oxide stress): start 81 ns at ss_hot |
| oxide stress 1.935 V (osc_vox, ff_cold) with the top slice on 0.75 vdd | the top slice's gate, depleted at the window top, couples about 0.86 of the swing, not the 0.6 estimated from its Cmax | top tap 0.725 vdd: 1.915 V (schematic) |
| Kvco 58.8 MHz/V at ss_hot 125 C (intermediate sizes) | the lock point lies up to about +-0.3 V from the window centre, and the C-V curves move about 0.3 V from -40 to 125 C | slices re-weighted (LP fit of the widths over six corner and temperature points) |
| Kvco dips of 57-58 MHz/V at ff_cold (first sizes, four slices) | a gap between the low slices and the top one; a fourth slice's best weight came out near zero | three slices with the middle one on 0.55 vdd |
| top band 0.3 % beyond 3.28 GHz at ss_hot after extraction (3.3072 GHz) | the extraction takes about 2.5 % from the top band, not 1 %: the bank nodes' plate and junction capacitance (about 1.6 %, in series with the off switches) and the tank routes' own (about 1.7 %), less 0.3 % for the fingered switches' shared diffusions | fixed MIM 22.83 -> 22.6 um (about 20 fF a node): 3.3332 GHz after extraction |

Whole run of 653c850 (extracted array): fmax 3.3288 GHz at ss_hot -40 C (1.5 % beyond 3.28), fmin 2.9994 GHz
at ff_cold 125 C (3.9 % below 3.12), least overlap 27.2 % (ss_hot 125 C), Kvco at the lock point 71.9-85.3
MHz/V, vox 1.902 V. bw 1.63-2.61 MHz and pm 54.8-62.0 degrees at both extreme lock points.

Osc bench, schematic: before the fixed-MIM trim, with the first-cut wire estimates (runs of 01:00-01:30 UTC), fmax
3.3737 GHz at ss_hot -40 C and fmin 3.0337 GHz at ff_cold 125 C. After the trim, schematic array without the
estimates (`signoff sim ... osc --schematic`, 01:44 UTC), fmax 3.4190 GHz (ss_hot) and fmin 3.0578 GHz (ff_cold).
Least overlap 36.4 %, Kvco at the lock point 70.7-87.4 MHz/V. On the extraction (same commit, by hand at
01:33-01:40 UTC): fmax 3.3332 GHz at ss_hot (1.6 % beyond 3.28), fmin 2.9997 GHz at ff_cold (3.9 % below 3.12),
least overlap 28.7 %, Kvco 73.3-85.4 MHz/V, vox 1.904 V. The whole run's figures are in "Lecor: figures of the
last sign-off run".

### Layout failures met (cause, fix)
| failure | cause | fix |
|---|---|---|
| rpm.2, psdm.2 | one implant block per bias resistor at 1.4 um pitch left 0.13 um gaps (rpm needs 0.84) | one rpm/psdm/npc block over each resistor column |
| licon, mcon, via2 0.165 or 0.175 wide; spacing errors | switch rows and cut arrays centred on half-grid points and snapped edge by edge | centres and array origins on the 5 nm grid first |
| LVS: res_generic_po, narrow taps, psdm 0.16 wide | the mirrored half's boxes (x0 > x1) shrank in the drawing functions | every drawing function sorts its coordinates |
| licon.1, ct.1 on tap rings | side strips overlapped at the ring's corners | side strips stop at the corners |
| li.5 | switch source/drain licons 0.0675 um from the li end | licons kept 0.1 um inside the diffusion |
| licon.9, psdm.5a | inverter pfet gate contact 0.23 um from p+ diffusion | gate pad 0.34 um away |
| psdm.1 | neighbouring sections' edge taps 0.15 um apart | one strip inside each section |
| capm.2b_a, capm.11 | the vb_cpl met3 line 0.85 um from the largest bank MIM | 2 um margin at the section edge |
| m3.2 | two inverter stubs 0.29 um apart | vb_bank stub moved |
| first floorplan, a row of four stages with full-width met5 tank tracks: tank nets 84-93 fF (-7 / +2 %), 19 fF between neighbouring stages' tracks, the wrap-around route three times the others | a row cannot give a ring equal links | the pinwheel: one section turned four times, each link the same drawing turned; tank nets 62-63 fF, at most 1.5 fF to another stage's tank |
| tn nets 3 % above tp | the tank port stubs crossed the incoming lanes on the n side only | tank ports at the band's end where the pair leaves its section; no stubs |
| pair coupling 10 fF | the pair's two wires ran one lane apart up the notch | tn steps three lanes away first (same length): 6 fF |
| a route past the block's edge | the top edge kept the old outer lane after the lanes were reordered | top edge from the outermost lane |
| one-finger switches overlapped the next row, bars off the plates | a 5.5 or 11 um single finger is taller than its bank row's pitch | switches stacked up the column on their own pitch in a taller ring, node bars across the fingers at the row centre |
| nominal tank spacing error 1.29 degrees on the extraction (0.12 on the schematic; phases bench, tt, no mismatch) | the wrap link ran nested instead of crossed: tp0-tn0 5.24 fF against 6.11, tp0-vss +1.19 and tn0-vss -0.84 fF against the other stages | the wrap link drawn with the other links' crossing: tp0-tn0 6.01 fF, 0.19 degree |

Left as it is: each tank wire's capacitance to vss differs by 0.7-0.8 fF between the wrap link and the others
(sum a tank within 0.13 fF). It comes from the section's two outgoing halves and two incoming lanes, not from the
route. The extraction counts met4 over each MIM's top plate as extra plate capacitance (0.09 fF/um2, about 4.5 %
on every Cb and Cc, as on the kit's own generated MIM). The plates keep the kit generator's full via3 array.

### Checks of the drawn array's benches and faults (cause, fix)
| failure | cause | fix |
|---|---|---|
| the coupling fault (Rb and Cc exchanged) would have crashed instead of failing startup_forward | with the array drawn, a swap in the schematic alone no longer matches the layout, so the extraction, and with it the bench, cannot run | the fault patches the schematic and the drawing alike, and its build redraws the layout: startup at tt reads forward 0 (lag -44.8 degrees, code 111) |
| the lead deck's known-answer tests failed on a path left unmeasured | ngspice's `vector(8)` sentinel, and a ratio kept from the previous path after a failed `let` | sentinels from `0 * vector(8)`, and `unlet r` before each path |

### Phase-spacing budget on the extraction (phases bench, tt)
Measured by hand with `signoff sim signoff/lecor.toml phases --corner tt` (20 mismatch samples) and nominal runs
(no mismatch) on the drawn array before the last finger change (tank-pair capacitances within 0.03 fF of the
final drawing's), against the same cells' schematic. The budget: tanks and coupling 1 degree, buffers 1 degree,
loads and wiring 0.5 degree.

| part | how measured | schematic | extracted |
|---|---|---|---|
| array, systematic | nominal tank spacing error | 0.12 | 0.19 |
| loads | divider and sampler against equal dummy loads, nominal | under 0.001 | under 0.001 |
| tanks and array, with mismatch | worst tank spacing of 20 samples; sigma of all spacings | 0.72; 0.26 | 0.87; 0.28 |
| buffers | sigma of (buffered - tank) spacing | 0.86 | 0.86 |
| all | worst spacing of 20 samples; sigma | 3.61; 0.94 | 3.67; 0.94 |

The tanks and array keep within their share. The buffers remain the budget's open part, as before the drawing.

### Simulation time with the extraction
Magic extracts each finger as a device. With 3 / 3 / 5 / 5 fingers the 16 switches became 64 devices, and the
extraction made the oscillator-only decks 31 % slower (instruction counts, valgrind: 10.31 G against 13.55 G for
one band-end run), two thirds of it from the extra devices. Decks with the whole buffers 7 % slower. Now
1 / 1 / 3 / 3 fingers (32 devices, odd counts keep the x and y sides mirror images): 12.05 G (+17 %). Estimate
for the whole CI before the cuts below: 224.2 + about 26 CPU-minutes (the array's own DRC, LVS, extraction and
lead bench under 0.5). Cuts, each checked against the figures before it:

| cut | CPU saved (estimate, whole run) | check |
|---|---|---|
| switches drawn with 1 / 1 / 3 / 3 fingers, not 3 / 3 / 5 / 5 | about 12 minutes | DRC, LVS; tank nets within 0.02 fF and bank nodes within 0.6 fF of before (extracted) |
| model bench's divider deck at 3.125 ps steps (100 a cycle), not 2 ps | about 2.5 minutes | div_delay 763.28 against 763.19 ps, ratios unchanged (tt, scratch) |
| the osc bench's 32 band-end points and the model bench's tuning points in batches (one ngspice run for 8 to 16 points: `reset`, `alter` on the sources that differ, `tran`), not one run a point | about 5 minutes (0.9 CPU-s of set-up a point) | every point's waves byte-identical to its single deck's (103 points, osc, model, ripple at tt) |
| start-up deck 130 ns, not 150 (the ring is full at about 87 ns at ss_hot) | about 4 minutes (startup three times, its fault three times, the model's light deck) | startup at ss_hot: forward, start 88.2 ns, lag 45.2 degrees |

Bench CPU in the whole run of 653c850 (cpu_s summed over its runs): loop 47.3 minutes, model 28.0, phases 20.9,
pfdcp 15.8, osc 14.4, startup 14.0, div 13.4, ripple 9.4, arm 7.3, outen 5.7, logic 1.8. The faults: lf_r_half
28.1 (model three times), cc_rb_swapped 12.1 (the layout redrawn, startup three times), search_inverted 5.0. The
array's configuration (DRC, LVS, extraction, lead at three corners, its fault) under half a minute. On a 2-core
machine that is about 112 minutes of wall time.

Failure met: batched points at vctrl = 1.45 V were not bit-identical to their single decks. Cause: ngspice's
netlist reader reads `1.4500` as 1.4500000000000002, and `alter ... = 1.4500` as 1.45. The one bit moved the
operating point. Fix: values for `alter` are written as the netlist computes them (digits x 1eN). Checked for
every vctrl text from 0.0000 to 2.0000 and the corner supplies.

## Simulation view (view/, benches/view.py)

lecor_view holds the real lecor_ctrl from rtl/ (with lecor_lor and the registers) and a behavioural analog part
reduced from model/plant.py. The corner is the parameter CORNER ("tt", "ss_hot" or "ff_cold"), whose figures are
in view/lecor_view_timing.svh. The bias comes up t_bias after bias_en, and the ring starts t_ring after tail_en in
the mode that the corner's start-up deck reached. A band's frequency is the lock band's curve moved to that band's
frequency at the preset. The detector with its cut and wide flag, the pump (currents and node capacitances over
vctrl, scaled by cp_code), the exact filter and the preset arms are the plant's. The frequency is taken once a
cycle, so the eight phases are exactly an eighth of a cycle apart. Each phase's buffer takes out_en only while its
phase is low. The view has no jitter, no supply or temperature inside a corner, no mismatch, no frequency effect
of cpl_strong, and a sampler that is a delay (t_ord_stop).

view/gen_timing.py writes the timing header and view/plant_CORNER.json from the parameter set that the model bench
fits and runs its cold start with (model/CORNER/coldstart/plant.json in the run's folder). The committed files
come from `signoff sim signoff/lecor.toml model --corner C --out build/lead/model_C` at the three corners,
2026-12-21 10:33 to 10:55 UTC, on the circuits of commit a867712 (schematic with the drawn array's extraction):
bands 5, 2 and 9, presets 0.7626, 0.7287 and 0.798 V, cold start 14.975 us at each corner.

The view bench runs a cold start at 100 MHz, holds lock, stops the reference for 100 cycles, brings it back and
waits for the relock, then two cold starts at 97.5 and 102.5 MHz (3.12 and 3.28 GHz). The model's cold start is
tb/coldstart.py on the same parameter set. `make view`, 2026-12-21 11:00 UTC, model kind:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, view and model (us) | 14.975, 14.975 | 14.975, 14.975 | 14.975, 14.975 |
| coldstart_err_pct (row view_coldstart, at most 10) | 0 | 0 | 0 |
| states_match, state_gap_us (rows view_states, view_state_gap) | 1, 0 | 1, 0 | 1, 0 |
| phase_order_ok (row view_order) | 1 | 1 | 1 |
| spacing_err_deg | 0.0012 | 0.0012 | 0.0009 |
| freq_ratio | 32.000000 | 32.000000 | 32.000000 |
| lor_delay_ns (first missing edge to lor) | 95.12 | 95.17 | 95.09 |
| hold_drift_ppm over the 1 us gap | -297 | -311 | -287 |
| lor_ok (row view_lor) | 1 | 1 | 1 |
| relock_us, with no new search | 4.820 | 4.820 | 4.820 |
| range_lock (3.12 and 3.28 GHz) | 2 | 2 | 2 |
| cpu_s | 28 | 27 | 25 |

The hold drift comes from the one armed DN pulse that the detector passes before lor rises (about 0.3 pC, 13 mV
on vctrl). The cold-start row moves in whole count windows: one LOCKWAIT window is 1.38 us, 9.2 % of 14.975 us,
so the row catches a missed lock or a wrong pick of the search, not a settling error within a window. The rows
view_states and view_state_gap hold every state's entry time to one reference cycle. A scratch copy of the view
with its pump at a quarter of its current still locked at 14.975 us at tt.

| failure | cause | fix |
|---|---|---|
| the bench could not set the corner with iverilog's -P | Icarus 13 does not bind a string parameter passed down from an enclosing module's string parameter | the bench passes the corner as a literal through a macro (-DLECOR_CORNER); a chip team's instance sets it as a literal |
| the analog part did not compile | Icarus 13 lets no function call a task, assigns no slice of a two-dimensional array and allows no automatic variable inside fork ... join_none | the table look-up and the filter's closed form are void functions, each table is a one-dimensional array, and the detector's and ring's timers are delayed nonblocking assignments of a generation number |
| 17 CPU-seconds for 15 us of simulation | vctrl and the frequency were taken every eighth of a cycle | taken once a cycle: 7 s with the same state times |
| `import model` found benches/model.py | benches/ stood first on the path | the project root goes first |

## Datasheet figures

The datasheet's characteristics table is written by `make results` from the same run tables as doc/results.md,
between two marker lines. A corner's column holds the worst value there. A missing or garbled table, a row of the
configuration missing from the run, or markers missing, doubled or reversed fail (tests/test_results.py).

| failure | cause | fix |
|---|---|---|
| doc/results.md's "Every run" table showed one bw and one pm a corner (tt: bw 2.59, pm 60.12) where the model bench prints both lock points (2.415 and 2.59 MHz, 57.58 and 60.12 degrees) | the pivot kept values by place, so a place's second value replaced its first | the pivot joins both values of a place; the datasheet takes the worst |

Power by block at tt comes from a scratch copy of the loop bench's transistor run with a 0 V source in each
block's supply inside lecor_pll and in each tank's tail sources (not kept in the project). The loop bench ran
first (`signoff sim signoff/lecor.toml loop --corner tt --out build/datasheet/loop`, 2026-12-21 08:59 to 09:25
UTC, circuits of commit fd71ecb, schematic with the array extracted, cpu_s 1930: power 56.978 mW, locked 1,
agree_pct 3.9, settle_agree_pct 6.54). The copy ran from 09:25 to 09:43 UTC on one thread (1022 CPU-seconds).
Means over 62.5 to 125 ns, the window of power_mw. The strong coupling leg changed after this run, but it is off
in lock, so the figures stand.

| block | mA | mW |
|---|---|---|
| regeneration tails (4 tanks, 2.271 mA each) | 9.084 | 16.35 |
| coupling tails (4 tanks, 0.588 mA each, normal coupling) | 2.351 | 4.23 |
| tank ladders and enables | 0.091 | 0.16 |
| lecor_obuf x 8 with lecor_obin and 20 fF loads | 13.599 | 24.48 |
| lecor_sampler | 4.068 | 7.32 |
| lecor_div | 0.227 | 0.41 |
| lecor_dload x 7 | 1.121 | 2.02 |
| lecor_cp | 0.491 | 0.88 |
| lecor_pfd | 0.083 | 0.15 |
| lecor_bias | 0.537 | 0.97 |
| bench reference driver | 0.004 | 0.01 |
| sum, and i(vdd) of the same run | 31.655 | 56.978 |

The sampler takes 7.3 mW, 13 % of the loop's power, about three times the divider and its dummy loads. It runs
at 3.2 GHz in every state, also in lock, where only its mode check is used. The architecture's power split does
not list it.

Area basis for the estimates: device sums from the leaf netlists (transistors W x (L + 0.58 um), MIM plates,
res_high_po bodies) times layout factors 4, 1.3 and 3. The same rule gives 6,866 um2 for lecor_array, which is
drawn at 26,830 um2 (3.9 times), so the estimates are uncertain by about a factor of two. Coils: the current-sheet
expression for an octagonal spiral, two turns of 10 um at 2 um on met5, 350 um outer, gives 3.11 nH and 6.3 ohm
(Q 9.9 at 3.2 GHz). MIM density 2.0 fF/um2.

## Oxide stress at the crossings (lecor_tank)

The osc bench judges oxide stress in band 0 at strong coupling at the top supply, with the tails on bench current
sources. After the range was widened for the drawn array, the crossings read (schematic with the array extracted,
`signoff sim signoff/crossings/lecor-crossings.toml osc --corner C [--at vdd=1.89 --at temp=-40]`, 2026-12-21):

| run (UTC) | vox_max_v | cross pair Vgd, Vgb | top varactor slice Vgs | swing a side | fmin, fmax (GHz), overlap (%) |
|---|---|---|---|---|---|
| fs_cold, before, 09:00 | 1.998 | 1.998, 1.930 | 1.953 | 0.79 V | 2.8234, 3.4997, 41.7 |
| fs_cold, after, 09:40 | 1.891 | 1.814, 1.852 | 1.886 | 0.69 V | 2.8231, 3.4992, 41.8 |
| ss_rc_low at 1.89 V, -40 °C, before, 09:08 | 2.050 | 2.050, 1.934 | 1.946 | 0.84 V | 2.9868, 3.6806, 42.8 |
| ss_rc_low at 1.89 V, -40 °C, after, 09:46 | 1.891 | 1.878, 1.864 | 1.886 | 0.74 V | 2.9866, 3.6801, 42.9 |

**Failure: oxide stress 1.998 V at fs_cold and 2.050 V at ss_rc_low at 1.89 V, -40 °C.** Cause: the cross pair's
worst Vgd falls where a drain is at its top (vdd + A) and its gate, which takes the opposite node through Cx, at
its bottom (vb - aA, a about 0.75), so Vgd = vdd - vb + A(1 + a). The strong coupling leg's +1.0 mA added to the
tank's 2.5 mA drove the swing to 0.8 V a side in band 0, where the tank's resistance is highest. Strong coupling
only chooses the mode at start-up. Fix: the strong leg XM7 from W 80 to 40 (+0.5 mA, 1.0 mA of coupling in all).
Scratch decks with copies of the tank gave 1.915 V at fs_cold for +0.7 mA, 1.901 and 1.917 V for +0.6 mA, and
1.886 V at both for +0.5 mA, taken for its margin. The 1.891 V after the fix is the tanks' enable logic, whose
gates sit at the supply; the largest analog stress is the top varactor slice's gate (1.886 V). Runs after the
change: osc at tt, ss_hot and ff_cold (band ends within 0.02 % of the run of 653c850, the top margin at ss_hot
-40 °C 1.47 % against 1.49 %, osc_vox 1.890 V at ff_cold at both temperature ends), startup at tt, ss_hot and
ff_cold (forward, lag 45.2 to 45.3 degrees, start 33.2, 89.7 and 20.2 ns, ss_hot 1.5 ns later than before), and
at ss_cold and sf_cold (forward, 67.2 and 30.2 ns). fs_hot reads 1.892 V. Bench CPU about 7,160 s and scratch
decks about 2,100 s.

**Open: the real bias's spread.** The osc bench's ideal 200 and 100 uA references hide the bias cell's spread.
With the bias cell's own output currents (measured into the four mirror diodes) put into the bench's oxide-stress
deck (the new tank, band 0, window top; scratch, not a row):

| case | bias current against plan | strong coupling | normal coupling |
|---|---|---|---|
| ss_rc_low, 1.89 V, -40 °C | +11 % | 2.026 V | not run |
| ss_rc_low, 1.89 V, 27 °C | +43 % | 2.295 V | 2.071 V |
| ff_cold, 125 °C | +53 % | 2.166 V | 2.003 V |

Normal coupling already fails there, so a smaller strong leg cannot mend it. The swing must be held by tail
references with less spread than lecor_bias's -30 to +53 %, by an amplitude loop, or by the lower tank supply of
the regulated rails (the architecture's supply-rejection section). Listed in signoff/pending (osc-vox-bias).

## Sampler's sampling instant: third attempt (not met)

The two attempts before are in "Sampler at the slow and skewed corners": the delay pair's P/N split (equal offsets
at tt, the data pulses lost their width at ss_hot, not kept), and the dummy-load retrim after the four-stage chains
(kept: met at tt, ss_hot and ff_cold, missed at ss_cold and ss_rc_low). The first cut's change from a comparison
with vdd/2 to one with the input's own complement mended a 40 to 90 ps error and is not counted.

A scratch harness (not kept) ran the div bench's offset deck with three probe delays a deck and narrowed the
flip to 1.25 ps. It falls in the bench's 5 ps cells at ss_cold, tt, ss_hot, ff_cold and ss_rc_low. Present cell,
rise / fall: tt +4.0 / +1.2 ps, ss_hot -7.2 / +6.9, ff_cold +1.2 / -3.7, ss_cold +15.3 / -4.4, ss_rc_low +12.5 /
+1.2, sf_cold +8.3 / -8.3, fs_cold +4.7 / +3.3 (2026-12-21 10:05 to 10:15 UTC, schematic).

Cause. For a rising input, f falls through XF's weak n (1.5 um) about 40 ps before d rises through XG's p, so d
and f cross near ground (0.17 V at ss_cold, 0.31 V at tt, 0.34 V at ss_hot), where the lvt input pair barely
conducts and the latch waits. A falling input crosses high (1.26 to 1.29 V). The wait costs 37, 22 and 22 ps at
ss_cold, tt and ss_hot. The delay pair adds 18, 20 and 37 ps to the rising path, which cancels the wait at tt
only: +20 ps at ss_cold, -14 ps at ss_hot. The pfet's edges slow far more than the nfet's at ss_cold (an inverter
at fan-out 8: 122 ps rising against 27 ps falling, 94 against 50 ps at ss_hot).

Changes tried in scratch copies (rise / fall at tt, ss_hot, ss_cold):

| change | result |
|---|---|
| two balanced stages more on the data side | -36 / -19, -43 / -28, -47 / -25 ps: the data comes 35 ps late |
| d from the fourth stage, f an inverter of d (best sizing) | within 10 ps at tt, ss_hot, ss_cold, ss_rc_low, fs_cold and fs_hot; falling inputs -17 to -19 ps at ff_cold, sf_cold, ff_hot_lv, sf_hot and ff_rc_high (d falls before f rises) |
| d from one slow stage, f from two fast ones in parallel | +0.6 and +3.1 ps at ss_cold, -27.5 and -21.9 ps at ss_hot |
| four input devices a latch | ss_hot +13.4 / -25.9, ss_cold +13.4 / -37.8; an output left at 0.61 V at tt |

Not kept. lecor_sampler keeps its devices. What would remove the cause rather than trim it is a complement that
comes from the ring (the buffers' CML stage has both polarities), which changes lecor_sampler's ports, or a sense
latch with n and p input pairs. The harness cost about 8,000 CPU-seconds. The row stays open with its best figure
(+17.5 ps at ss_cold in the div bench's 5 ps cells).

## Stretch rows

jitter_stretch (1.2 ps): met at every corner with no change, 0.338, 0.407 and 0.329 ps at tt, ss_hot and ff_cold
(model bench, estimate, `build/lead/model_C` runs of 2026-12-21 on the circuits of a867712). The oscillator's
share is the largest part at ss_hot. No attempt beyond the design as it stands was needed.

supply_pj (1 ps): one attempt, in a scratch copy of the project. The ladder's top resistor (vdd to vk3) was
replaced by a pfet mirror (W 60 / L 2) fed by an nfet (W 3.25 / L 1) on the coupling reference ib_cpl, about 24
uA into vk3, so vk3, vb, vk2, vk1 and vbb are I x R to ground. dvk3/dvdd fell from 0.725 to 0.157 at tt (0.228 at
ss_hot, 0.135 at ff_cold; the nfet's output conductance leaves the rest). Ripple bench at tt (schematic, 09:52
and 10:04 UTC, cpu_s 379 and 462):

| part | the ladder on vdd | taps referred to ground |
|---|---|---|
| oscillator pushing (MHz/V) | -31.887 | -10.786 |
| oscillator (ps pk-pk) | 21.777 | 7.337 |
| divider (ps) | 16.553 | 16.539 |
| buffer (ps) | 1.953 | 1.953 |
| pj_pp_ps (row 1 ps) | 40.282 | 25.830 |

The copy's osc bench at tt: fmin 2.8352, fmax 3.4951 GHz, overlap 30.2 %, Kvco at lock 78.9 and 76.0 MHz/V.
Not kept. With lecor_bias's spread the taps would move by about +20 % at ss_hot and -16 % at ff_cold against the
ladder (estimated, not run), shifting the range, Kvco and the top slice's oxide margin, and even with no
oscillator pushing the divider and a buffer leave 18.5 ps. The row needs the regulated rails.

## The logic's flow (flow/, benches/flow.py)

`flow/run.sh` takes rtl/ (top lecor_ctrl) through the kit's stock OpenROAD flow on sky130hd, `make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish`, in a work folder of its own. NUM_CORES comes from the
environment (2 when unset). The flow reads the SystemVerilog through its slang front end, with yosys's own adders
(SYNTH_ARGS = -noabc) and no half-adder cells, which chained the counter's carries. The router's seed is fixed
(OR_SEED = 7). The bench `flow` (no corners) prints route_violations, setup_slack_ns and hold_slack_ns (the worse
corner of each) and its own figures: cells, core and die area, the synchronisers kept and cpu_s. The flow's
`make lvs` fails as installed and is not used. Nothing stands in for a sign-off DRC or LVS of the routed logic:
the project relies on the router's own count (0 violations, 0 antenna violations).

Corners. The slow corner is sky130_fd_sc_hd__ss_n40C_1v60. 1.60 V is the kit's highest ss supply below 1.71 V with
a library at both temperature ends, and at that supply the cells are slower at -40 °C than at 100 °C (an inverter
0.040 against 0.032 ns, a dfrtp's clock to Q 0.61 against 0.59 ns at the smallest table entry). The fast corner
is sky130_fd_sc_hd__ff_n40C_1v95, the first supply above 1.89 V, where a flop's clock to Q is shortest.
Synthesis maps against the slow library. The SDC sets a 5 % derate (early 0.95, late 1.05).

Constraints (flow/lecor_ctrl.sdc). clk_ref 10 ns. div_clk 8 ns, because f_osc / 32 reaches 120 MHz at the
divider's tested top of 3.85 GHz during the search. cnt_clk 2.05 ns (488 MHz), because f_osc / 8 is 481 MHz
there. The three clocks are asynchronous. Clock uncertainty is 0.05 ns, taken as the clocks' jitter alone since
they are propagated through a built tree and derated. The register bus is timed on clk_ref. ord, wide and rst_n
enter through 2-flop synchronisers. The analog-facing controls get half a reference cycle, and lor, cp_en, out_en
and lock also 4 ns from div_clk's falling edge, where lecor_lor launches them. Cells with three or four series
PMOS and mux2 are not used, because they take 1 to 1.5 ns at the slow corner. lecor_sync, lecor_rstsync and
lecor_slice carry keep_hierarchy, so synthesis merges nothing across a synchroniser, and the bench counts the
synchronisers whose two flops are both in the routed netlist.

| failure | cause | fix |
|---|---|---|
| setup missed by 2.5 ns on cnt_clk and 1.2 ns on clk_ref at the slow corner; 20 CPU-minutes, most in repair after global routing | the 11-bit counter incremented, compared with 2047 and muxed in one 2 ns cycle, and the window decodes drove every bit. At ss_n40C_1v60 a dfrtp's clock to Q is 0.8 to 0.9 ns and its setup 0.35 ns, which leaves about two gates | lecor_count rebuilt so that every flop has one or two gates before it (doc/logic.md, "Frequency count"). Compared cycle by cycle with the previous module in Icarus: 6.36 million cnt_clk cycles, 6,781 windows of 0 to 2,100 counts, saturation and resets inside windows, no difference; ten slips planted in the new module each gave differences |
| the search's pick formed two distances from the target and compared them, two carry chains in series | | the distances are compared without forming them. Proved equal to the previous lecor_ctrl by yosys's equiv_make and equiv_simple (515 equivalences); with the search fault applied 4 stay unproven |
| the window's synchroniser into cnt_clk reset high and mapped to a set flop (1.23 ns clock to Q) | | the window is synchronised inverted, resetting low |
| one flop drove nine bits through a buffer | yosys merged three equal copies of a flag flop | the copies live in lecor_slice, kept whole |
| or4 and or3 cells (1.4 ns each at the slow corner) on the decision paths | the mapping chose them | those cells are not used, and synthesis maps against the slow library |
| a reset-removal check on the count domain stayed 0.04 ns short | the flow's hold repair inserts no buffer while a setup violation remains | closed once setup closed |
| setup -0.035 ns at the slow corner with 0.10 ns of clock uncertainty | | uncertainty 0.05 ns (the reason above): setup +0.030 ns |

Two changes were not proved equal and rest on the benches: a window's own result no longer aborts it, and
lecor_window clears its count at each start instead of gating it. `held` is now stable from ack's fall until
the edge after the next start. Checks after them: the logic bench (39 cases, 0 failures, reset_x 0), the view bench
(every row met at the three corners), the search fault (86 failures, as before), Verilator lint clean.

Result (`signoff sim signoff/lecor.toml flow --out build/flow/sim`, 2026-12-21, ended 12:26 UTC): route
violations 0, setup slack 0.030 ns (slow), hold slack 0.055 ns, 1,847 cells, core 28,935 um2, die 30,340 um2,
9 of 9 synchronisers kept (24 flops), 962 CPU-seconds and 637 s of wall time on two cores, about half of it in
detailed routing. The setup margin is about one repair step. The new counter simulates about 2.4 times slower in
Icarus, so the logic bench takes longer.

## CI's cost: block benches

The phases, pfdcp, startup, osc, ripple, div and outen benches cost 192 CPU-minutes in the whole run of
e54821a (2026-12-21 12:53-14:09 UTC, 471.9 CPU-minutes in all), and the fault cc_rb_swapped another 27.7 in
startup's deck. Each cut below was timed as a pair: the same deck of that run (its header and cells, ngspice run
by hand at nice 10) before and after the cut, side by side under the same load, 2026-12-21 14:18-15:57 UTC. Then
each bench was run at tt through `signoff sim signoff/lecor.toml BENCH --corner tt --out /work/runs/cost2/NAME`
(work tree of e54821a with these changes; schematic with the drawn array's extraction) and every figure it
printed was compared with that run's. Another sign-off run and other work shared the machine, so only the
pairs' CPU seconds compare.

Most of the saving is ngspice's KLU solver (`.option klu`). On the large decks (the ring, the array's extraction
and whole buffers) the default solver spent a quarter to a third of its time factoring and solving (startup 26 %,
phases 32 %). KLU gives the same waves (the largest difference in any written node is 2 uV, in startup) with the
same time points and iterations within one. Device evaluation is then most of what is left.

| cut | CPU at tt, same deck before / after (s) | check: figures before / after | run (UTC) |
|---|---|---|---|
| phases: klu in the spacing and lock-search decks | spacing deck 109.7 / 76.5 (sample 9, side by side; 103.2 / 69.4 one after the other); a lock-search run 7.5 / 7.9 side by side (5.16 / 4.04 one after the other): no saving measured there | `--samples 5 -j 2`: samples 1-5 spacing_err_deg 1.016, 1.952, 1.584, 1.848, 1.100, and tank_spacing_err_deg, freq_ghz, band_lock, vlock_v, the same to the last digit printed; samples 6, 9, 20 by hand: 2.191, 3.673, 2.566 / the same, every pair's spacing to 0.001 degree; then all 20 samples (`-j 2`): every figure and every lock-search step the same as that run's, the row 3.673 degrees at sample 9, the bench 30.2 CPU-minutes (50.6 in that run, under another load) | phases1, 14:46-14:54; phases20, 15:29-15:47 |
| startup: klu | 554.8 / 387.8 (overlapping for 8 of their 12 minutes) | forward 1, forward_phase 1, ord_code 0, amp_v 0.861, start_ns 33.20, lag_deg 45.2 / the same | startup1, 14:58-15:08; at ss_hot (startup_ss, 15:47-15:54): 1, 1, 0, 0.627, 89.71, 45.2 / the same |
| osc: klu in the two oxide-stress decks (whole buffers; run at ff_cold only) | 89.5 / 69.4 (ff_cold, -40 C, vox_top) | vox 1.8903 V (xtank2.xm18 gd) / the same; every node within 10 nV (the decks by hand; the bench at ff_cold runs three ngspice, not run here) | scratch, 14:44-14:47 |
| pfdcp: the pump's dc sweep at 0.05 V, not 0.01 V (23 to 25 points, the window's ends kept) | 19.6 / 5.1 (tt, -40 C); 41.4 / 7.9 (ff_cold, -40 C) | icp_ua 304.143 / 304.143, updn_match_pct 3.61765 / 3.61765 at -40 C, 281.761 and 3.58423 at 125 C / the same (the worst point is the window's bottom at every corner and temperature), every lock figure the same; the currents between points within 0.03 % of the 0.01 V sweep (the six runs' sweeps); icp_lock_ua 304.07 (on the 0.01 V sweep 304.08) | pfdcp1, 15:16-15:21 |
| div: klu in the sampler's mode, loss and offset decks; mode and offset decks 8 ns, not 10 (T_SMP) | smp_fwd45 24.4 / 19.4; off_r2 14.9 / 11.0; smp_loss (klu only) 72.9 / 54.8 | every figure the same (codes 0, 7, 2, 5, sampler_ok 1, smp_loss_code 7, smp_loss_ns 15.3, offsets 2.5 / 2.5 ps, fmax 4.6 GHz, buffer and bias figures); the codes are steady from 3.5 / 3.9 / 3.2 ns (modes and offsets, tt / ss_hot / ff_cold, read from that run's waves), and read over the last 2 ns (modes) or 1 ns (offsets) of 8 ns they give the same codes and offsets at the three corners | div1, 15:07-15:12 |
| ripple: klu in both decks; pushing run 13 ns, not 16 (7 ns, 22 cycles measured); buffer and divider run 28 ns, not 36 (two divider edges after 12 ns) | ripple_osc 60.7 / 39.2; ripple_bufdiv 74.9 / 55.6 | osc_push_mhz_v -31.887 / -31.875, buf_push_ps_v -97.648 / -97.665, div_push_ps_v -683.006 / -682.95, pj_pp_ps 40.2825 / 40.273; the same windows on that run's waves at ss_hot and ff_cold: pushing -37.268 / -37.221 and -29.496 / -29.492 MHz/V, buffer -134.192 / -134.155 and -70.066 / -70.064 ps/V, divider -912.611 / -912.620 and -473.890 / -473.951 ps/V | ripple1, 15:12-15:16 |
| outen: its lock search through phases' decks (klu) | none measured (phases' search run above) | min_pulse_pct 47.57, pulses 688, runts 0, on_share 50.5-51.8, gaps 6.08 / 6.08, freq 3.1985, every search step / the same | outen1, 14:58-15:05 |

Estimate for the whole run, from that run's own CPU seconds by run and the pairs' ratios: phases 11.1 CPU-minutes
(its spacing decks, 36.9 minutes, at 0.70), startup 8.2 and as much again in cc_rb_swapped's three runs (at
0.70), osc 1.4 (its four oxide-stress runs), pfdcp 2.6 (six sweeps), ripple 2.2, div about 3 (the offset runs'
own CPU was not printed in that run; taken as 10 s each): about 37 of the 192 + 28 CPU-minutes. The loop and
model benches, which fit the same blocks, are not in it.

Tried and not taken:
- phases without the divider and sampler (a lecor_dload on every ck, as outen has), and with no ck loads at all:
  68-70 s with klu became 48-56 and 36-42 s, but the worst spacing read 0.04-0.08 degree lower in four of five
  samples (2, 6, 9, 10, 20: -0.044, -0.081, -0.043, +0.023, -0.079 with the dummy loads, +0.031, -0.079, -0.042,
  -0.048, -0.072 with none; sample 9 3.630 against 3.673). The real loads add to the error, and a row with a
  maximum must not read low. Of note for lecor_pll: ck1..ck3 carry the sampler's input and a lecor_dload (which
  holds a copy of a sampler input), so two sampler inputs, against one on ck4..ck7.
- phases at a 12.5 ps longest step: 103 to 56 s, but the ring ran 9 MHz lower (3.18943 against 3.19841 GHz,
  trapezoidal error) and single spacings moved up to 0.5 degree (tank figure 0.402 against 0.445).
- phases' settling cut below 8 ns: the figure is still moving there. Sample 9 over 2.5 ns windows from 6, 7, 8,
  10 and 13 ns: 3.605, 3.683, 3.673, 3.581 and 3.479 degrees (scratch run of 16 ns). At 8 ns the bench reads
  about 0.2 degree above its value at 13 ns for that sample, so it errs high.
- phases' lock search with 5 ns runs: the frequencies read 0.16 MHz higher on average (the 100 search runs of
  that run), so every lock point moves, for about 0.5 s a run.
- pfdcp's lock run at a 100 ps longest step: 150 to 106 s, but vctrl_lock_v 0.88272 against 0.87443 V, static
  phase 2.21 against 2.87 ps, tone 38.9 against 60.2 uV (tt, -40 C). The behavioural oscillator's phase runs fast
  by about (w h)^2 / 12 at step h (w its 100 MHz), and the loop moves vctrl to match: 13 mV at 100 ps by that
  estimate if every step were the longest, 8.3 mV seen; at 50 ps the estimate is about 3 mV.
- osc's oxide-stress runs shorter: the varactor stress at the window's top still rises over the run (1.8420 V by
  8 ns, 1.8453 V by 18 ns, ff_cold, -40 C), so a shorter run would read low.
- osc's band-end batches and ramp with klu: 66.8 / 65.7 and 35.7 / 33.7 s, within the machine's noise. They are
  find_lock's decks too (pfdcp, loop, model), so they were left as they were.
- startup stopped once the mode and code are steady: the amplitude still falls at 130 ns at tt (8 ns windows
  ending at 60, 100 and 130 ns: 1.25, 0.96 and 0.86 V), so amp_v and start_ns would change, and ss_hot needs the
  whole run (ord 000 from 94.6 ns).
- div's clock-loss run shorter: the code comes 13.8-15.3 ns after the tanks stop at the three corners and 19.2 ns
  at fs_cold (crossings), so it keeps 30 ns.

Failures met: none in the benches. Open: the pfdcp lock run (about 190 CPU-s of each of its six runs) settles
for 0.78 us. The 100 ps trial suggests that part of what settles is the behavioural oscillator's error pulling
vctrl away from its .ic (about 3 mV at 50 ps by the estimate above); that was not measured. The ripple
bench could start its buffer and divider run beside the model's fit (it needs no lock point) and its pushing run
from the fit's lock-point callback, which cuts wall time only; the fault cc_rb_swapped was not rerun (its deck
is startup's, checked at tt and ss_hot). The pfdcp check ran on lecor_cp as in e54821a: with the pump's new
bias loops the 0.05 V sweep rests on the same two points (smooth currents, the worst match at a window end),
to be read again on its first run.

## CI's cost: loop and model benches, faults

In the whole run of e54821a (2026-12-21 12:53-14:09 UTC, 471.9 CPU-minutes) the loop bench took 84.2 CPU-minutes,
the model bench 66.8 and the fault lf_r_half 53.6 (the whole model bench at three corners). Within the spec check
the model bench ran first (tt 12:54-13:15, 1209 s) and the loop bench after it (tt 13:17-13:43, 1550 s), the
longest chain. Each deck cut below was timed as a pair: the same deck of that run (its header and cells) run by
hand at nice 10 before and after the cut under the same load, 2026-12-21 14:23-15:44 UTC, and its figures read
by the bench's own code (the fit and the estimate rebuilt from that run's stored outputs, with only the cut deck
and the runs that read it made anew). Then the two benches were run at tt through `signoff sim signoff/lecor.toml
BENCH --corner tt --out /work/runs/cost1/NAME` (work tree of f1fbbfa with these changes, lecor_cp as committed;
schematic with the drawn array's extraction) and every figure they printed was compared with that run's. Other
runs shared the machine, so only the pairs' CPU seconds compare.

| cut | CPU at tt, same deck before / after (s) | check: figures before / after | run (UTC) |
|---|---|---|---|
| loop: the transistor run starts at the lock point (the bands and the lock band's curve), beside the blocks' runs, and the settling run after the fit; three ngspice at most (two for the bands and the lock band's points, then the transistor run; one for the blocks' runs, then the settling run) | none (wall time: transistor run started 175 s after the bench's start, against the whole fit's 392 s; the bench done 1215 s after its start, against 1549 s) | every figure printed the same to the last digit: settle_agree_pct 6.38, agree_pct 4.04, power_mw 56.9761, xtor errors 688 to 180 ps, counts 32, settle_err_ps 25.1758; cpu_s 1648 / 1598 | r02_loop_tt, 14:47-15:08 |
| model: the start-up deck (light form) runs from the start, and the oscillator's, pump's, detector's and divider's noise runs from the lock point; three ngspice at most | none (wall time: the bench 1209 s / 459 s) | every figure the same but the jitter shares below; cpu_s 1344 / 945 with the deck cuts below | r06_model_tt, 15:20-15:28 |
| lecor_div fit run 16 ns, not 28 (loop and model): two div edges, the delay traced from the second, five cnt periods | 70.3 / 41.4 | div_delay 763.28 / 763.29 ps (tt), 1001.67 / 1001.68 (ss_hot), 593.82 / 593.83 (ff_cold); cnt every 8, div every 32 | div_base, div_16n, div_16n_ss, div_16n_ff |
| ISF run (noise_isf) at a 3.125 ps longest step, not 1.5625 (100 steps a cycle; the kicked and unkicked copies share every step) | 456.9 / 258.9 | jitter 0.3379 / 0.3379 ps (tt), 0.4071 / 0.4071 (ss_hot); the oscillator's shares within 1.2 % at tt (passive 0.0335 / 0.0339, mirror 0.0586 / 0.0581) and 2.6 % at ss_hot (mirror 0.0425 / 0.0414); its frequency 3.2039 / 3.2031 GHz | isf_base, isf_2x, isf_2x_ss, 14:23-14:40 |
| the same run with klu | 230.0 / 190.7 | the same time points, every written node within 10 nV; the same estimate to the last digit | isf_2x_r, isf_2x_klu, 15:30-15:36 |
| divider and buffer noise run (noise_div) at 3.125 ps, not 1.5625 | 47.9 / 30.3 | jitter 0.3379 / 0.3380 ps, divider 0.1091 / 0.1093, buffers 0.0201 / 0.0202, divider edge 362.9 / 363.3 fs rms | ndiv_base, ndiv_2x, 14:39-14:40 |
| fault lf_r_half aimed at a pfdcp row (pfdcp_pm, at -40 C at the three corners) instead of the model bench's pm | the fault 53.6 / about 18 CPU-minutes in that run's terms (its three -40 C pfdcp runs took 357, 355 and 383 CPU-s); in the patched copy 298, 273 and 321 CPU-s | below | r01, r03, r05 |

The model bench at tt with the first five cuts (r06): jitter 0.3380 against 0.3379 ps (pair 0.0425, coupling
0.0279, tail 0.0337, mirror 0.0581, passive 0.0339, divider 0.1093, buffers 0.0202 against 0.0423, 0.0277, 0.0336,
0.0586, 0.0335, 0.1091, 0.0201); bw 2.416 and 2.590 MHz, pm 57.58 and 60.12 degrees, coldstart 14.975 us and every
fitted figure the same. Its largest runs: noise_isf 244 (522 in that run), startup_light 143, the four tuning runs
61-76, cv 44, div 42 CPU-s. klu in the ISF run came after r06 and was checked by its pair alone (lecor_cp changed
in the work tree at 15:29, so a later bench run would not compare).

Row pfdcp_pm (project): the phase margin of model/linear.py's loop from the pfdcp bench's own values at its lock
point: the filter's R, C1 and C2 with the varactors' load (c2_total_pf), the pump's UP and DN mean at the lock
vctrl (icp_lock_ua, from its dc sweep) and the oscillator's gain there (find_lock). It is judged at -40 C, where
it is lowest at every corner, on the runs that the bench makes for its other rows, so the main run gains no run.
The faulty copy (tests/faults/lf_r_half.patch applied, `signoff sim ... pfdcp --corner C --at temp=-40`) runs
the bench three times instead of the model bench three times.

| pfdcp_pm (deg) | tt | ss_hot | ff_cold |
|---|---|---|---|
| -40 C, this design | 58.97 | 61.88 | 59.37 |
| 125 C, this design | 59.73 | 62.81 | 60.19 |
| -40 C, lf_r_half (R 7.78 k at tt) | 45.34 | 50.72 | 40.96 |

The design's figures are from that run's stored pfdcp outputs read by the new code, and 58.97 again live at tt
(r01, 14:43-14:47); the fault's from the patched copy (r03 at tt, r05 at ss_hot and ff_cold, 14:55-15:20). The
fault fails the row at tt and ff_cold; at ss_hot it meets it by 0.7 degree.

cc_rb_swapped is left on startup_forward. No shorter bench sees the ring run backward: the osc bench's runs start
the ring with a forward-phased kick, and in the patched copy (layout redrawn, `signoff sim ... osc --corner tt
--at temp=-40`, r04, 196 CPU-s) the ring stayed forward (lag_deg 45.0) while lead_deg read -44.1 instead of +45.2:
it sees the coupling network's phase, which signoff/array.toml's lead row already judges, not the mode. Six osc
runs at the three corners cost about as much as the three start-up runs (27.3 against 27.7 CPU-minutes in that
run); a row on lead_deg at -40 C alone would take three osc runs (856 CPU-s in that run) for that same phase.
The light start-up deck sees the mode from rest, but only inside the whole model bench.

Estimate for the whole run on that host, from that run's CPU seconds by run and the pairs' ratios: the ISF runs
(1517 s) at 0.47 of their cost (0.567 for the step, 0.829 for klu) save 13.4 CPU-minutes, the divider fit runs
(loop 244 s, model 260 s) at 0.59 save 3.5, noise_div (about 196 s) at 0.63 saves 1.2, and lf_r_half falls from
53.6 to about 18.3: about 53 CPU-minutes in all, the whole run from 471.9 to about 418 before the other cuts. The
faults check's wall time falls from lf_r_half's 1499 s to cc_rb_swapped's (1078 s in that run). In that run the
loop bench's runs started at 13:17, as the model bench's ended, and ended with the spec check at 13:44; with the
model bench at about 8 minutes and the loop bench at about 20 (r06, r02) that chain would take about 28 minutes
instead of 49, if signoff orders the runs as it did (not run whole).

Tried and not taken:
- The settling run at a 100 ps longest step: 275.6 to 196.3 CPU-s, but its edge errors moved by up to 36 ps
  (10 ps rms), settle_agree 6.38 to 6.67 %, settle_err 25.2 to 30.6 ps (the lock test's limit is 50 ps).
- The settling run with klu: 265.7 CPU-s against 239.5 without (slower), edges within 7 ps.
- The ISF run at 6.25 ps: 161.7 CPU-s and jitter 0.3380 ps, but the tail's share 0.0336 to 0.0349 (+4 %) and the
  ring 3.9 MHz slow (3.2001 GHz).
- The divider fit at 6.25 ps: delay 763.65 against 763.28 ps; the shorter run at 3.125 ps holds it to 0.01 ps.
- Fewer points on the loop bench's lock-band curve: with 0.0 and 0.2 V dropped, no frequency that the settling
  and transistor runs visit moves (0 Hz over 0.667-1.443 V at tt, 0.856-1.500 at ss_hot and 0.559-1.469 at
  ff_cold, the stored fits replayed) and settle_agree and agree_pct stay, but plateau_v moves (0.2 to 11 mV with 0.0 V
  dropped, up to 44 mV with both: the curve's span and its end slope), for about 12 CPU-s a point. Dropping vdd moves the curve by 34 kHz at
  ss_hot near 1.5 V.
- A shorter settling run, not tried: lock came at 0.72, 0.98 and 0.65 us, and the run's last reference cycles
  are the lock row's evidence that it holds, so it stays 2 us.

Sensitivity of the loop bench's figures to its fits (stored runs of that run replayed, three corners): div_delay
±2 ps and t_reset +2 ps move settle_agree and agree_pct by 0.004 % at most, t_cut +10 ps by less; C2 +1 % moves
agree_pct by 0.07 to 0.16 %. So the varactor ramp (cvar) keeps its run.

Failures met (cause, fix):
- One pool for all runs would have queued the bisection's band runs behind the blocks' runs (pump, slew, filter,
  detector, divider), so the lock point would wait for the whole fit. The band and lock-band runs have their own
  two workers and the blocks' runs a third; the two end bands run side by side.
- A scratch pair ran the old deck as the new one: the step was replaced by a pattern written from the printed
  step (1.562e-12), not the deck's (1.563e-12). The tran line is checked in each pair's deck since.

Open: the light start-up deck (startup.light_deck, 143 CPU-s at tt) with klu took 107.8 against 142.2 CPU-s with
the same figures (bias 26.41 ns, ring 32.72 ns, forward, lag 45.2 degrees; pair light_base, light_klu,
15:30-15:42); it lives in benches/startup.py. The fault lf_r_half meets pfdcp_pm at ss_hot (50.72 degrees).

## The pump's bias loops (lecor_cp, benches/cpbias.py)

Finding RV-1 of the design review ("Lecor design review", third reading): lecor_cp's replica-bias loops ring.
Loop 1: OTA1 holds x (Mref's drain into R_rep) at V_mid and drives pg, the up sources' gates. Loop 2: OTA2 holds
y (Mp2 from pg into Mnref) at V_mid and drives ng, the dn sinks' gates.

### Bench (cpbias)

At each corner and cp_code (00, 01, 10, 11), with UP and DN on and vctrl held at vdd/2:

- each loop's gain from a probe inside the loop, at the output of its lecor_cp_ota (XA1 into pg, XA2 into ng):
  a 0 V source in series at the break and a 1 A AC current source into it, a voltage-injection and a
  current-injection run, T = (Tv Ti - 1) / (Tv + Ti + 2) (Tian's method). The probe is also turned round (+
  on the load side, current into the driving side); the two must agree within 0.5 degrees and 1 % (they agree
  to 1e-9 degrees). Phase margin at the worst crossing of |T| = 1, unity-gain frequency there. AC 100 points a
  decade, 1 kHz to 10 GHz.
- the pump's output-current noise (`.noise`, 500 points a decade, 1 MHz to 1 GHz: a Q of 60 is 1.7 % wide, the
  step 0.46 %). Floor: the median of the noise density from 1 to 10 MHz. Peak: the largest density from 1 MHz
  to 1 GHz over that floor, in dB. Where there is no bump, the flicker rise at 1 MHz reads as a peak of 0.1 to
  0.4 dB.
- own figures: UP and DN currents at vdd/2 and the idle supply current (both steered to the dummy) per code.

Rows: cp_bias_pm (cpbias.cp_bias_pm_deg, the worst of both loops and four codes, at least 45 deg) and
cp_noise_peak (cpbias.cp_noise_peak_db, the worst of four codes, at most 6 dB), at tt, ss_hot and ff_cold. One
deck a code (eight probed copies and three pumps for the currents) and one noise deck: 97 to 118 CPU-seconds a
corner. Tests: tests/test_cpbias.py (a two-pole loop against its exact margin, a loop of two transconductors
with a capacitor across the break against its return ratio with the probe both ways round, a resonance of known
height over a flat floor, a grid too coarse for a Q of 60, the worst of unequal values in both orders, missing
and garbled input).

### What rang (before)

`signoff sim signoff/lecor.toml cpbias --corner C --out /work/runs/cp/before_C`, 2026-12-21 14:34 to 14:37 UTC,
schematic, circuits of f1fbbfa (lecor_cp as in e54821a). Loop 1 had 75 to 93 degrees. Loop 2 had none:

| corner | code | loop 1 pm (deg) / ugf (MHz) | loop 2 pm / ugf | noise peak (dB) at (MHz) | floor (pA/rtHz) |
|---|---|---|---|---|---|
| tt | 00 | 77.5 / 9.50 | -3.1 / 32.28 | 24.6 at 32.1 | 40.4 |
| tt | 01 | 83.0 / 8.59 | 1.3 / 31.47 | 30.8 at 31.5 | 50.7 |
| tt | 10 | 87.1 / 8.64 | 2.4 / 31.76 | 23.5 at 31.9 | 63.0 |
| tt | 11 | 92.8 / 7.08 | 8.7 / 29.99 | 11.9 at 30.3 | 77.2 |
| ss_hot | 00 | 80.6 / 5.53 | -1.7 / 21.28 | 30.1 at 21.2 | 39.3 |
| ss_hot | 01 | 84.9 / 5.29 | 2.1 / 20.92 | 26.5 at 21.0 | 49.8 |
| ss_hot | 10 | 85.8 / 5.39 | 2.6 / 21.07 | 22.9 at 21.2 | 58.2 |
| ss_hot | 11 | 92.5 / 4.82 | 8.5 / 20.20 | 12.0 at 20.4 | 72.4 |
| ff_cold | 00 | 74.6 / 14.99 | -4.2 / 46.61 | 22.1 at 46.3 | 41.2 |
| ff_cold | 01 | 80.4 / 13.35 | 0.8 / 45.01 | 35.2 at 45.1 | 51.6 |
| ff_cold | 10 | 85.8 / 13.16 | 2.7 / 45.45 | 22.5 at 45.7 | 65.4 |
| ff_cold | 11 | 90.8 / 10.65 | 9.2 / 42.28 | 11.7 at 42.7 | 79.9 |

Both rows failed at every corner: cp_bias_pm_deg -3.14 / -1.65 / -4.20, cp_noise_peak_db 30.80 / 30.10 / 35.22
(tt / ss_hot / ff_cold). At code 00 the margin is negative, so the pump oscillates. A scratch transient
(lecor_cp alone, UP and DN on, code 00, vctrl held and stepped by 50 mV at 200 ns, 4 us) grew into a steady
oscillation of the output current: 39 uA pk-pk at 27 MHz at tt, 24 uA at 19 MHz at ss_hot, 54 uA at 37 MHz at
ff_cold (13 to 18 % of Icp), ng 11 to 13 mV pk-pk. At code 01 the same step rang down by a factor of 1.6 every
200 ns at tt.

Cause. Loop 2 has two slow poles. ng is OTA2's output into the sinks' gates (their area grows with the code) and
Cng, the dominant pole at about 17 kHz. y is high impedance (the pair's ro), a second pole near 4 MHz (both read
from the loop gain's phase). The loop's gain is 83 dB at 1 kHz and crosses at 20 to 47 MHz, where the phase is -180 deg or past it
(tt, code 00: -103 deg at 1 MHz, -160 at 10 MHz, -182 at 30 MHz). Loop 1 has no such node: x is R_rep (30 k),
so pg is its only slow pole.

### Fix

1. Loop 2: a series Rz-Cz from y to vss, 15 k (res_high_po_0p35, l = 14.5; 15.4 k at tt) and 4 pF (MIM, 44.5 x
   44.5 um). Above the zero (2.6 MHz at tt) y sits at Rz, so loop 2 crosses on the ng pole alone. No DC current
   flows at y = V_mid (Cz blocks it). Loop 1 is left as it was.
2. Mp2 and Mnref 8 fingers instead of 4 (60 uA in the y branch at tt). The pair's noise is most of the output's
   floor (Mnref 64 %, Mp2 23 % at 3.16 MHz, tt, code 01). The sinks copy it at half the ratio (fingers / 8), so
   at half its power. 30 uA more from the supply. Icp and the match are unchanged, because each finger carries
   the same 7.5 uA at the same drain voltage.

Choice, by measurement (scratch decks, ideal R and C in lecor_cp, loop 2 at codes 00 and 11, three corners):

- Rz alone sets the crossing (about 12 MHz at 20 k, 22 at 50 k, 28 at 100 k at tt, code 00). Above about 30 k it
  moves up into the y pole and the OTA's own: 50 k gave 38 deg at ff_cold, 100 k 19 deg. Below about 15 k the
  margin at ss_hot fell (15 k with 2 pF: 42 deg), because the zero was too close to the crossing.
- With the pair at 4 fingers every working Rz-Cz (15 to 30 k, 2 to 4 pF) raised the 1-10 MHz floor by 10 to 23 %,
  more with a smaller Rz (the kit's parts, about 25 k with 3 pF: 45.7, 57.0, 71.8, 88.3 pA at tt against 40.4,
  50.7, 63.0, 77.2). Two causes, from a noise summary of each device
  at 3.16 MHz. First, the loop's gain over its own noise has peaking near the new crossing: Mnref and Mp2 rose
  from 46.9 to 50.4 pA. Second, OTA2's input noise, which the loop puts on y, now drives a current into Rz (13.7
  pA rss at the output, most of it the input pair's flicker). A longer OTA2 tail (L 4 and 6 instead of 2, less
  current) with a larger Rz (40 to 75 k) lowered the floor by 3 % at most, and was not kept.
- With the pair at 8 fingers, 15 k and 4 pF (the kit's parts) gave 60.5 to 64.4 deg at code 00 over the three
  corners, and a floor 7 to 18 % under the old one. 12 k with 6 pF (ideal parts) gave 63.5 to 67.5 deg for 50 %
  more capacitor.
- The loops' margins move by under 1 deg between vctrl = 0.35 V and vdd - 0.35 V (tt and ff_cold, codes 00 and
  11, scratch).
- The same step transient after the fix rings down within 60 ns (0.07 uA pk-pk from 260 to 400 ns at code 00,
  tt).

### After

`signoff sim signoff/lecor.toml cpbias --corner C --out /work/runs/cp/after_C`, 2026-12-21 15:26:51 to 15:28:56
UTC, schematic, this section's lecor_cp (after the run only its comments changed):

| corner | code | loop 1 pm (deg) / ugf (MHz) | loop 2 pm / ugf | noise peak (dB) at (MHz) | floor (pA/rtHz), before / after |
|---|---|---|---|---|---|
| tt | 00 | 78.3 / 8.73 | 62.9 / 14.91 | 0.28 at 6.3 | 40.4 / 34.4 |
| tt | 01 | 83.3 / 7.92 | 67.1 / 13.63 | 0.32 at 4.5 | 50.7 / 42.9 |
| tt | 10 | 87.6 / 7.91 | 71.5 / 13.56 | 0.22 at 2.9 | 63.0 / 54.7 |
| tt | 11 | 92.5 / 6.56 | 74.9 / 11.50 | 0.34 at 3.0 | 77.2 / 66.4 |
| ss_hot | 00 | 81.1 / 5.09 | 64.4 / 8.45 | 0.51 at 3.9 | 39.3 / 34.5 |
| ss_hot | 01 | 85.3 / 4.87 | 67.9 / 7.78 | 0.52 at 3.0 | 49.8 / 43.4 |
| ss_hot | 10 | 86.4 / 4.95 | 71.8 / 7.79 | 0.52 at 1.8 | 58.2 / 53.9 |
| ss_hot | 11 | 92.6 / 4.43 | 74.5 / 6.69 | 0.60 at 2.0 | 72.4 / 66.2 |
| ff_cold | 00 | 75.7 / 13.75 | 60.5 / 23.80 | 0.33 at 10.9 | 41.2 / 33.8 |
| ff_cold | 01 | 80.8 / 12.30 | 65.1 / 21.59 | 0.23 at 6.6 | 51.6 / 42.8 |
| ff_cold | 10 | 86.3 / 12.04 | 70.2 / 21.23 | 0.13 at 4.1 | 65.4 / 54.7 |
| ff_cold | 11 | 90.6 / 9.89 | 73.9 / 17.88 | 0.24 at 4.3 | 79.9 / 66.6 |

cp_bias_pm_deg 62.91 / 64.36 / 60.49 deg, cp_noise_peak_db 0.34 / 0.60 / 0.33 dB (tt / ss_hot / ff_cold): both
rows met. cpu_s 102 / 97 / 118 (before 108 / 102 / 117). After the bench's last edit (the code bits' check) it ran
again at tt (`--out /work/runs/cp/final_tt`, 16:05:08 to 16:07:05 UTC): the same figures, cpu_s 114. The UP and DN currents at vdd/2 are the same to six
digits at every code and corner: tt 238.0 / 297.4 / 371.5 / 460.3 uA (UP), 237.5 / 296.5 / 370.2 / 458.4 (DN).
The idle supply rose by 29.9 uA at tt (474.8 to 504.7 uA at code 01, +54 uW), 23.8 uA at ss_hot (+41 uW) and 37.3
uA at ff_cold (+71 uW).

The other benches at tt, one at a time, schematic with the array extracted:

| figure | before | after |
|---|---|---|
| pfdcp icp_ua, -40 / 125 C | 304.143 / 281.761 | 304.14 / 281.76 |
| pfdcp updn_match_pct | 3.6177 / 3.5842 | 3.6176 / 3.5842 |
| pfdcp spur_dbc | -92.22 / -94.39 | -91.87 / -94.20 |
| pfdcp vctrl_ripple_mv | 0.0602 / 0.0507 | 0.0627 / 0.0519 |
| pfdcp c2_total_pf | 1.8341 / 1.7365 | 1.8341 / 1.7365 |
| pfdcp static_phase_ps | 2.87 / 36.98 | 2.85 / 36.97 |
| pfdcp pm_deg (the loop from the bench's own fits) | 58.97 (-40 C, by hand) | 58.97 / 59.73 |
| model icp_ua, c2_total_pf | 296.3, 1.916 | 296.3, 1.916 |
| model bw_mhz, pm_deg (both extreme lock points) | 2.416, 2.590; 57.58, 60.12 | 2.416, 2.590; 57.58, 60.12 |
| model jitter_ps (estimate) | 0.3379 | 0.3339 |
| model jitter_pump_ps (estimate) | 0.1693 | 0.1611 |
| loop locked, agree_pct, settle_agree_pct, power_mw | 1, 4.04, 6.38, 56.976 | 1, 3.97, 6.56, 57.030 |
| loop settle_time_us, xtor_err10_ps | 0.725, 180.4 | 0.725, 180.7 |

Before: the whole CI run of e54821a (/work/runs/ci_before, 2026-12-21, the same circuits apart from lecor_cp).
pfdcp by hand at -40 C on the current bench file with that run's header and cells (lecor_cp as before,
15:29-15:35 UTC) gave the CI run's figures to the last digit (spur -92.2246 dBc), so the pfdcp column compares
the pump alone. After: `signoff sim signoff/lecor.toml pfdcp --corner tt --out /work/runs/cp/pfdcp_after`
(15:29:14 to 15:35:38 UTC), `... model --corner tt --out /work/runs/cp/model_after` (15:38:31 to 15:46:39 UTC),
`... loop --corner tt --out /work/runs/cp/loop_after` (15:51:14 to 16:10:23 UTC, cpu_s 1638). The model and loop bench files had been
changed for speed by then (the estimate's oscillator step). Re-shaping the old run's pump spectrum with the new
run's loop and grid gives 0.1693 ps again, so the pump's share fell by the circuit alone. Its slow part (the bias
loops' noise, times the reset overlap's duty squared) fell from 0.0795 to 0.0600 ps, and its white part (the
1 GHz level times the duty) stayed at 0.1495 ps. The estimate's pump run (10 points a decade) had landed on the
ringing: 1874 pA/rtHz at 31.6 MHz before, 22 pA now. The spur rose by 0.2 to 0.35 dB and the ripple tone by 2 to
4 %, 52 dB inside the row. The loop's power rose by 0.054 mW, the pump's 30 uA.

### Failures met (cause, fix)

| failure | cause | fix |
|---|---|---|
| loop 2 with no phase margin (-4 to +9 deg), code 00 oscillating at every corner | two slow poles in loop 2: ng (OTA2 into the sinks' gates) and y (two long devices' ro) | Rz-Cz from y to vss (15 k, 4 pF), a zero at 2.6 MHz, so loop 2 crosses at 7 to 24 MHz on the ng pole alone: 60 to 75 deg |
| the first fix (Rz-Cz alone) raised the 1-10 MHz noise floor by 10 to 23 % | peaking of the new loop's gain over the pair's noise near its crossing, and OTA2's input noise driven into Rz | the replica pair Mp2, Mnref doubled (8 fingers), which halves the floor's main part: floor 7 to 18 % under the old one, +30 uA of supply |
| the bench's first form took 325 CPU-s at tt, 305 in one run | one deck held all 44 pump copies, and ngspice's set-up grew faster than the copies (187 s before the operating point; 11 copies: 14 s) | one deck a code (11 copies) and one noise deck: about 100 CPU-s a corner |
| the probed copy dropped an instance's parameters (a scratch variant with a parameter on XA2 read its default) | the OTA line was rebuilt from its nodes alone | parameters kept, and the .subckt line's own parameters kept apart from its ports; a test |

## Release run

`signoff run signoff/lecor.toml --release` in a clean clone of e54821a (2026-12-21 14:15-16:58 UTC, beside other
runs on the machine: 2 h 43 min of wall time, 536.7 CPU-minutes) ended **SIGNOFF PASS** with the release bars:
34 of 34 spec items passed (every row at the three corners), the three faults caught (cc_rb_swapped,
lf_r_half, search_inverted), nothing not run. The stretch row jitter_stretch is met; the stretch row supply_pj
(50.8 ps at ss_hot against 1 ps) is printed as missed and gates nothing, at a release too. The open items in
signoff/pending stand under the project's own keys (no colon), which the sign-off command does not judge: the
oxide stress with lecor_bias's own tail currents, the sampler's offset at two crossings, the supply row's
attempt, the regulated rails not built, and the extra sampler input on ck1..ck3. signoff/array.toml was not run
with --release in that run.

## CI's cost after the first cuts (whole run of a9229e2)

The whole `.ci/run` of a9229e2 in a clean clone with an empty HOME (2026-12-21 16:14-17:22 UTC, the same 8-core
Intel Xeon Processor @ 2.00GHz as the run of e54821a) ended rc 0, array SIGNOFF PASS and lecor SIGNOFF PASS (37
of 37 spec items with the rows cp_bias_pm, cp_noise_peak and pfdcp_pm; 3 of 3 faults): 67.6 minutes and 409.0
CPU-minutes (404.1 user + 4.9 system), against 75.9 and 471.9 before. It is not a quiet figure: the release run
of e54821a shared the machine until 16:58, and the benches that ran then cost more than in the pairs (loop 88.4
CPU-minutes against 84.2 before, osc 32.4 against 27.3). Bench CPU: loop 88.4, model 56.3, phases 37.2, pfdcp 32.8,
osc 32.4, startup 21.6, div 20.9, ripple 19.9, flow 17.5, arm 14.4, outen 9.8, cpbias 5.8, logic 3.3, view 1.4;
faults cc_rb_swapped 19.4, lf_r_half 13.5 (pfdcp at -40 C at three corners), search_inverted 11.4. The cuts
measured in pairs (the two sections above) add up to about 90 CPU-minutes of the 157 that a third takes; the
run is cut by 13 %, not yet by a third, and a quiet run is still to be made. Left for the next cuts: the loop
bench's transistor run (about 900 CPU-seconds a corner) and fits, the pfdcp lock runs (about 190 CPU-seconds in
each of six), the start-up deck in its three fault reruns, and the model bench's tuning points.

## CI's cost: identical runs made once

In the whole run of a9229e2 (build folder of that run, every run.sp compared with its comments and include
lines taken out, 2026-12-21 18:45 UTC) 51 decks ran two or three times at the same corner and temperature, 66
runs in all that a run before had made: the model, loop and ripple
benches fit the same blocks with the same decks (the preset, the pump, slew, filter and varactor-ramp runs at
every corner, and the detector, divider and lock band's curve in the model and loop benches), and the osc
bench's tuning ramp at each of its six corner-temperature pairs is the same deck as the pfdcp bench's lock-point
ramp (osc.py's `_ramp` in both). The loop and ripple benches also ran the lock band's bisection (six single-band
runs) where the model bench ran every band in two runs. Their outputs were the same to the byte: model and loop
at tt (div, pfd, slew, cv, lf, pump, preset, the curve's six points), model and ripple (cv at tt), although the
benches' cells files differ in which cells they hold.

benches/run_cache.py makes such a run once within a sign-off run. The Makefile's sign-off target gives each
configuration's `signoff run` an empty folder in LECOR_RUN_CACHE and removes it after; `lecor_sim.run` keys each
deck by what ngspice reads (its version, the .spiceinit, every deck line that is not a comment, the content of
every file included from the project or the run folders, the kit's model paths, and each subcircuit of the
cells file that the deck reaches by name), holds a lock on the key across benches, and either takes the stored
run's files or runs ngspice and stores them. A reused run's log is judged as a new run's, and each bench prints
the runs it took ("# runs taken from an identical run ..."). A deck the key cannot read (a .lib line, a missing
include) runs as before and is listed. Without LECOR_RUN_CACHE (`signoff sim`, `make loop`, a hand run of
`signoff run`) every run is made. The loop and ripple benches now take the lock band from every band's run, the
model bench's two runs (the same pick as the bisection's, by `search_pick`): alone they cost about 90 CPU-s more
at tt, beside the model bench nothing.

| check (tt, `signoff sim` with one cache for the three benches, 2026-12-21 18:35-19:00 UTC) | before (run of a9229e2) | after |
|---|---|---|
| model bench, every figure | | the same to the last digit; cpu_s 858 (it took cv, lf, pump and slew from the ripple bench, which started 60 s later and came to them first) |
| ripple bench, every figure | osc_push_mhz_v -31.875, buf_push_ps_v -97.665, div_push_ps_v -682.953, pj_pp_ps 40.2713; cpu_s 400 | the same; cpu_s 256 (took the preset and the two band runs) |
| loop bench, every figure | settle_agree_pct 6.56, agree_pct 3.97, power_mw 57.03, counts 32, errors 688 to 181 ps; cpu_s 1754 | the same; cpu_s 1217 (xtor 925, settle 286; eleven runs taken); the transistor run started 1 s after the bench (327 s before) and the bench ended after 927 s |

The faulty copies take the runs that their patch does not reach: lf_r_half's pfdcp runs at -40 C can take every
run whose deck does not reach lecor_lf (the band and ramp runs of the lock point, the pump's sweep);
cc_rb_swapped's redrawn array reaches every start-up run, so it takes none.

## CI's cost: the logic bench under its fault

In the whole run of a9229e2 the logic bench took 198 CPU-s on the design and 687 on the fault search_inverted
(tests/faults/search_inverted.patch, 86 failures). With the search inverted every search ends on a wrong band:
LOCKWAIT times out (1000 cycles), a second search picks the same band, and the second time-out ends in FAIL with
cal_fail, about 39.5 us after a case starts. The lock waits (cold_start's 60 us and the others) then ran on to
their bounds with the logic in FAIL, and each case ran on after its first failed check through its later waits
(a second 60 us lock wait after a restart or en = 0, the gap cases' wait for a window in LOCKED, the relock
waits). The cases simulated 2.38 ms on the fault and 0.73 ms on the design (cocotb's simulated time, summed).

The cut (tb/env.py, tb/test_lecor.py):
- A wait for what FAIL never shows (lock = 1, LOCKED or SEARCH, a window in LOCKED: `until(..., fail_ends=True)`)
  ends, False, once the logic is in FAIL with no bus operation queued or in flight and no reset planned. FAIL is
  left only by a restart, CTRL.en = 0 or rst_n (doc/logic.md, Sequence and timing), and its row has lock = 0, so
  the wait's check is decided there; it fails as at its bound, and the case's notes give held_in_fail_us. The
  waits for cal_fail, order_fail and lor = 0 keep their bounds as they were.
- The cases (`new_env`) end at their first failed check, as cocotb's assert does: the checker writes the case's
  record (the checks made so far, that failure) and raises. A check that fails in the bench's cycle loop ends
  the case the same way (cocotb ends a test whose task raised; a scratch case that failed a check from on_cycle
  ended 0.272 us in, one record, FAIL). tb/test_coldstart.py (the model bench's cold start) runs on as before.
- Bounds are still counts of simulated time; the case list, the checks and their order are the same.

On the design no check fails and no lock wait meets FAIL, so every case makes the same checks at the same
simulated times: the 39 records (checks, failures, notes such as coldstart_us 14.975) are the same to the byte,
1820 checks, 731.7 us simulated. On the fault the same 35 cases fail and the same four pass
(ring_dead_after_tail_en, lockwait_timeout, registers, mode_manual_band); each failed case ends at the same first
failed check as before, earlier in simulated time (cold_start_to_lock at 39.472 us of its process, not 60.072);
failures 86 to 35 (one a failed case), checks 1824 to 1698, simulated time 2.38 to 1.46 ms. logic_failures is
still missed. Tests: tests/test_tb_env.py (the checker with and without stop, held_in_fail, a lock wait that
ends at FAIL only with fail_ends and only with nothing queued, a condition met in FAIL still met).

| run: `signoff sim signoff/lecor.toml logic --out /work/runs/s3_logic/NAME`, work tree of 97044d2 (UTC) | cpu_s | cases, failures, reset_x |
|---|---|---|
| design, before: before_correct 18:36-18:38, before_correct2 19:02-19:03, before_correct3 19:05-19:07 | 208, 171, 207 | 39, 0, 0 |
| design, after: after_correct 18:51-18:53, after_correct2 19:00-19:02, after_correct3 19:07-19:09 | 234, 222, 222 | 39, 0, 0 |
| fault, before: before_fault 18:38-18:44, before_fault2 19:14-19:20 | 618, 670 | 39, 86, 0 |
| fault, after: after_fault 18:53-18:58, after_fault2 19:20-19:25 | 522, 558 | 39, 35, 0 |

Before runs are from copies of the tree without the cut (the fault's with the patch applied by `patch -p1`),
after runs from the tree and a patched copy with it. Other runs shared the 8-core machine (load 2.3 to 3.7), so a
pair's CPU seconds move by about 20 %; the design's after runs read 7 to 30 % above its before runs, but the work
is the same: cold_start_to_lock and mode_hold on the design under cocotb's profiler made 9,336,536 Python calls
before and 9,379,413 after (+0.5 %, the wait's FAIL test; calls_orig, calls_new, 19:27-19:29). The fault's pairs
fall 16 % (618 to 522, 670 to 558).

Simulated time fell by 39 % on the fault but CPU by 16 %: the 26 us a failed case lost (66.4 to 40.1 us on
average, mostly in FAIL with the ring stopped) cost 3.1 s of its 16.0 s (cocotb's real time a case, 0.12 s a
microsecond), what is left 0.32 s a microsecond. What stays is the faulty logic's own way to FAIL, two
LOCKWAIT time-outs and a second search (about 25 us a case in 35 cases), during which a lock could still come, so
no check is decided. In a profile of the fault's cold_start_to_lock (prof, 18:59) the plant model's run
(model/plant.py) took 13.5 of 23.9 s of the Python time, the cycle loop most of the rest.

Failures met (cause, fix):
- The first pair on the design read 208 and 234 CPU-s: the machine's load, not the cut (the same records; the
  call counts above). Two more pairs, and the call counts, were taken to tell them apart.

Open: the fault's cost is now 522 to 558 CPU-s, about 2.6 times the design's. Cutting more needs the plant model's
cycle cheaper (model/, for both runs) or a verdict before FAIL; for the eight cases that also judge the 30 us
cold start, the case is failed at 30 us without lock either way, but ending it there would record another check
than its first in order, and would save about 9.5 us in each (about 25 CPU-s).

## CI's cost: the pump's lock run and the arm bench

In the whole run of a9229e2 (2026-12-21 16:14-17:22 UTC) the pfdcp bench's lock run took 161-212 CPU-s in each of
its six runs and again in the three of the fault lf_r_half, the arm bench's arm deck 215-256 CPU-s and its ramp
50-65 at each corner. Each trial below is that run's deck with one change, run by hand (`nice -n 10 ngspice -b
run.sp`, one thread, in /work/runs/s3_pfdcp/NAME with the header and cells copied from that run) beside the deck
as it was, 2026-12-21 18:32-19:35 UTC; other work shared the 8-core machine, so only a pair's CPU seconds
compare. The figures were read from the written waves by the benches' own code (pfdcp: edge_offsets,
overlap_width, tone_amplitude, fm_spur_dbc; arm: cycle_judgements, wide_agreement, read_ramp). The unchanged
lock deck (tt, -40 C), arm deck and ramp deck (tt) gave that run's waves byte for byte.

No cut was taken: each trial moved a figure or saved nothing. The lock run's tone is not settled in its window,
and its sum aliases (below), so no change to the run's start or length holds the figures before it.

| tried, not taken | CPU at tt, same deck before / after (s) | figures before / after | run (UTC) |
|---|---|---|---|
| lock: klu | 133.7 / 136.2 (tt, -40 C) | reset_ps 202.247 / 202.757, static_phase_ps 2.846 / 2.887, vctrl_ripple_mv 0.0627 / 0.0669, spur_dbc -91.87 / -91.31, vctrl_lock_v 0.87442 / 0.87444; 9324 time points against 9303 | lock_base2, lock_klu, 19:08-19:11 |
| lock: tstep 50 ps, not 10 | no pair (148.0 beside a 3 s run) | the same 9303 time points and every figure to the last digit: no work saved | lock_ts50, 19:11-19:14 |
| lock: started nearer the steady state: vctrl, C1 and the pump's dummy at find_lock's vctrl plus the behavioural oscillator's offset (3.04 mV at tt, -40 C; below), the reference delayed by the first edges' offset (72, 80 and 71 ps) | not timed (run at the same 1.2 us, to read every window) | tt, -40 C: vctrl_ripple_mv 0.0627 / 0.0087, spur_dbc -91.87 / -109.03, static_phase_ps 2.85 / 3.05; ss_hot, -40 C: 0.0761 / 0.0284, -89.69 / -98.26; tt, 125 C: 0.0519 / 0.0431, static_phase_ps 36.97 / 38.31, reset_ps 196.07 / 197.72 | align_tt_m40, align_ss_m40, 19:15-19:18; align_tt_125, 19:23-19:26 |
| arm: longest step 100 ps, not 50 | 157.0 / 110.1 | wide_missed 0 / 7 (cycles 23-31 after the +3 ns step, errors 1.86-2.71 ns, read low); cycle errors up to 61 ps and charges up to 23 fC apart, least right-way charge 27.8 / 16.3 fC; cut_count 45, pause_cycles 10, wrong_way_count 0, wide_in_lock 0 and wide_lock_cycles 61 the same | arm_base_tt, arm_h100_tt, 19:03-19:06 |
| ramp: longest step 100 ps, not 50 | 54.6 / 46.4 | wide_dn_ns 1.0053 / 1.0111, cut_up_ns 1.0951 / 1.1075, cut_dn_ns 1.1157 / 1.1064, wide_gap_ps 47.7 / 50.1, wide_up_ns 0.9773 / 0.9777 | ramp_base_tt, ramp_h100_tt, 19:07-19:08 |
| ramp: tstep 50 ps, not 5 | 59.5 / 70.4 | every figure the same (7582 time points against 7585) | ramp_base2, ramp_ts50, 19:21-19:22 |

The arm run's length is its case: the loop is still pulling in at cycles 59, 99 and 139 (errors 430, 471 and
-177 ps at tt), and the cycles before the first step are 19 of the 61 lock cycles judged for wide (the bench
needs 20), so a shorter run changes the counts it prints.

### What settles in the lock run

Runs of 3 us from the same six decks (long_POINT, 18:32-19:31 UTC, 351-460 CPU-s each), v(xlf.zc) and
v(xcp.dum) written too, read in 0.4 us windows:

- The behavioural oscillator runs slow at 50 ps steps (the trapezoidal rotation lags by (w h)^2 / 12, w = 2 pi
  100 MHz), so the loop holds vctrl 2.92-3.44 mV above find_lock's vctrl. With the share of 50 ps steps in the
  run (sum h^3 / sum h = 0.939 (50 ps)^2 at tt, -40 C) that estimate is 3.04 mV there, against 3.06 measured.
- The first divider edge comes 67-80 ps after the first reference edge, against a static phase of -12.5 to
  37 ps. The loop pumps up to take the difference out, and the charge that moved the phase stays on C1: zc rises
  from 2.9-3.4 mV under its final value (the .ic) to 1.3-5.6 mV over it at 0.15-0.28 us, least where the
  static phase is largest (tt and ss_hot at 125 C).
- C1 then discharges into vctrl through R. zc's cycle means from 0.4 to 2.0 us fit an exponential of 331 and
  369 ns at tt (-40, 125 C), 425 and 421 ns at ss_hot and 278 ns at ff_cold, 125 C, against R C1 of 343, 371,
  432, 468 and 283 ns (ff_cold at -40 C wanders: below). The current (zc - vctrl) / R through the window is a
  sawtooth on vctrl at 100 MHz, about T / (pi R C2) = 0.11 mV of tone for each mV on zc.
- In the bench's window vctrl's mean and the reset pulse are within 0.05 mV (0.16 at ff_cold, -40 C) and 0.3 ps
  of their values after 3 us, the static phase within 0.52 ps; it moves with C1's current too (2.00, 2.50 and
  2.85 ps in windows ending 0.6, 0.8 and 1.2 us at tt, -40 C, 3.03 after 3 us).

| point | zc over its final value at 0.8 / 1.2 us (mV) | static_phase_ps | reset_ps | vctrl_lock_v | tone, bench (uV) | tone, 4096 points a cycle (uV) | spur_dbc, bench |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.55 / 0.15 | 2.85 / 3.03 | 202.25 / 202.23 | 0.87442 / 0.87447 | 62.7 / 50.5 | 50.9 / 36.2 | -91.87 / -93.75 |
| tt, 125 C | 0.18 / 0.07 | 36.97 / 37.00 | 196.07 / 196.08 | 0.68301 / 0.68300 | 51.9 / 44.8 | 50.4 / 42.9 | -94.20 / -95.46 |
| ss_hot, -40 C | 0.89 / 0.36 | -12.58 / -12.53 | 250.58 / 250.56 | 1.16497 / 1.16497 | 76.1 / 43.5 | 63.5 / 7.4 | -89.69 / -94.53 |
| ss_hot, 125 C | 0.47 / 0.17 | 19.23 / 19.75 | 241.59 / 241.32 | 1.00428 / 1.00433 | 77.1 / 60.4 | 58.2 / 35.5 | -90.21 / -92.33 |
| ff_cold, -40 C | -0.01 / -0.11 | 6.16 / 6.41 | 161.72 / 161.80 | 1.22827 / 1.22843 | 112.4 / 133.5 | 10.9 / 99.4 | -87.49 / -85.99 |
| ff_cold, 125 C | 0.37 / 0.11 | 14.51 / 14.10 | 171.08 / 171.15 | 1.03083 / 1.03081 | 148.0 / 142.9 | 151.3 / 147.9 | -85.48 / -85.79 |

Figures over the bench's window (0.8-1.2 us) / over 2.6-3.0 us. Where C1 still settles (tt and ss_hot) the tone
in the bench's window is 17 to 760 % above its value after 3 us by the finer sum, 16 to 75 % by the bench's.
The row holds either way: its worst item, ff_cold at 125 C, reads -85.48 dBc against -85.79 after 3 us, 45 dB
inside the limit.

The tone's sum: tone_amplitude (benches/lecor_meas.py) takes vctrl on 64 points a reference cycle (156 ps),
linearly interpolated. The pump's pulse is a spike of about 1.25 mV and 0.3 ns on vctrl (ss_hot, -40 C), and
its area on that grid depends on where the grid falls. Against 4096 points a cycle (within 0.1 uV of 1024; the
trapezoidal sum on the simulator's own points within 3.1 uV) the bench's tone reads from 24 uV low
(align_tt_m40: 8.7 against 33.0) to 101 uV high (ff_cold, -40 C: 112.4 against 10.9); a9229e2's deck at tt,
-40 C reads 11.8 uV high in the same window.

Sampled every ten cycles from 1.0 us, vctrl's mean over a reference cycle repeats to 1 uV at ss_hot and ff_cold
at 125 C, follows a pattern of 20 cycles (0.6 mV, from 1.7 us) at ss_hot, -40 C and of 40 cycles (1.3 mV) at
tt, 125 C, and wanders without a pattern at tt, -40 C (2.0 mV) and ff_cold, -40 C (7.3 mV; single-cycle offsets
4.2 to 9.1 ps). At ff_cold, -40 C the tone over 40 cycles (4096 points a cycle) takes 6.6 to 107 uV in windows
ending from 1.2 to 3.0 us. The cause was not found.

Failures met: none.

Open:
- The spur figure is an unsettled, aliased tone. A steady figure needs the tone summed on a finer grid
  (tone_amplitude's resampling; pfdcp is its only user) and a start nearer the steady state or a longer run.
  The start tried above does not settle it either: by the finer sum 32.1-36.8 uV in windows ending 0.6-1.2 us
  against 36.2 after 3 us at tt, -40 C, but 17.4 falling to 9.3 uV against 7.4 at ss_hot, -40 C, and at tt,
  125 C a static phase of 38.31 against 37.00 ps at 1.2 us: the loop then moves the whole static phase from
  0 ps and leaves that charge on C1. Neither holds the figures of a9229e2's run, so the lock run keeps its start
  and its 1.2 us.
- In lf_r_half's three runs the lock run (about 190 CPU-s each, made again under the run cache because its deck
  reaches lecor_lf) gives no figure that pfdcp_pm reads.
- The ramp's figures move with its longest step between 25 and 50 ps too: wide_dn_ns 0.9612 / 1.0053 (one
  45 ps ramp step), cut_dn_ns 1.1056 / 1.1157, wide_up_ns 0.9720 / 0.9773, wide_ns 0.9612 / 0.9773
  (ramp_h25_tt, 19:33-19:34 UTC, 69.7 CPU-s). The arm deck at 25 ps was not run.

## The transistor run's length and the pump's tone

The loop bench's transistor run ended at 0.125 us, 13 ns after its eleventh divider edge, the last that its
figures read (111.49, 111.83 and 111.42 ns at tt, ss_hot and ff_cold in the whole run of a9229e2). It now ends at
0.116 us. That run's stored waves cut at 0.116 us and judged by the bench's own code (2026-12-21 20:05 UTC) give
the same counts, first and last errors, vctrl change and model replay at the three corners; power_mw, averaged
over the run's second half, moves from 57.0296 to 57.0433 mW at tt (54.0737 to 54.0710 at ss_hot, 60.7509 to
60.7641 at ff_cold; the row is judged at tt, at most 60). The run is 7 % shorter, about 65 CPU-s a corner.

The pfdcp bench's tone on vctrl (and so spur_dbc) came from vctrl resampled on 64 points a reference cycle; the
pump's pulse on vctrl is about 0.3 ns wide, so its area depended on where the grid fell. tone_amplitude now takes
the Fourier integral of the waveform as ngspice gives it, linear between its points, in closed form segment by
segment (a test: a train of 0.3 ns triangles on a variable-step grid against 2A/T sinc^2, to 1e-6). On the lock
runs of a9229e2 (read again, 20:20 UTC) the tone moves from 62.75 to 50.91 uV at tt, -40 C, 51.85 to 50.41 at tt,
125 C, 76.10 to 63.54 and 77.06 to 58.17 at ss_hot, 112.42 to 10.94 and 147.95 to 151.30 at ff_cold (-40 and
125 C): the worst spur from -85.48 to about -85.29 dBc. That the lock run is not settled where the tone is read
stands in signoff/pending (pfdcp-lock-unsettled).

## CI's cost: the plant model

model/plant.py steps the analog part from event to event, about 19 intervals a reference cycle (the pump's
0.2 ns steps while a pulse is open, the divider's edges, the reference). Each interval with the ring running took
vctrl, f(vctrl) and the phase on GRID = 9 points as numpy arrays of nine: some 20 array operations, two of them
interpolations, each 1.3 to 2.2 us on this machine however short the array, and np.interp's Python wrapper
(asarray, iscomplexobj) in every lookup of the pump's current, node capacitance and tuning curve. In a
profile of the fault's cold_start_to_lock (/work/runs/s3_logic/prof) the plant's run took 13.5 of 23.9 s.

The cut (model/plant.py; what it computes is unchanged, float operation for float operation):
- `_advance`: the nine points of vctrl (edge._v_of's expression term by term, in its order), the band's shift,
  the trapezoids, their running sum (itertools.accumulate adds in turn, as np.cumsum does) and the edge times'
  offsets are plain Python floats, each the same IEEE double operation as the array's element. exp (numpy's, on
  the same nine-point array), the interpolations and the preset's matrix products are numpy's as before.
- np.interp's compiled core (numpy._core.multiarray.interp, what np.interp calls for real data) without the
  wrapper: in freq, for the edge times, and in `_current` and `_c_node`, edge.Pump's current and c_node with
  their operations in their order.
- `run`: the next event as a running minimum over the same candidates in the same order (the first smallest, as
  min gave it); the open pulse's start without a generator; the divider's pending list sorted only when an edge
  joined it (it is always sorted).
- `snapshot`, `restore`: copy.copy only for what is not a number, string, None or list.
- GRID, H_MAX, PUMP_STEP, the trapezoid rule, the re-step at a divider edge inside an interval and the order of
  every sum stay.

Checks (work tree of 2a04d6b, copied to /work/runs/s3_plant/base at 19:31 UTC; the fault's copy `copy` with
tests/faults/search_inverted.patch applied; runs in /work/runs/s3_plant):
- Replay: a recorder in a copy of the tree (rec, rec_fault) logged every call on a Plant (parameters, starts,
  leak, controls, run with its events, snapshot, restore, stop_ring) in cold_start_to_lock, mode_hold,
  ring_stops_while_locked, slip_with_count_right, three_restarts_then_good and target_edge_ss_hot on the design
  and cold_start_to_lock and reference_stops_mid_search on the fault (19:40 UTC). Replayed on both plants
  (replay.py): the events of all 20,631 runs the same in value and type, and the state after each of the 61,894
  calls the same (its repr, every float to the bit).
- `signoff sim signoff/lecor.toml logic`: cases.json the same to the byte before and after, on the design (39
  cases, 0 failures, 1820 checks) and on the fault (39, 35, 1698); from /work/main after (main_after) the same
  as before_correct.
- `signoff sim signoff/lecor.toml view --corner tt`: the same figures (coldstart_us 14.975 ... range_lock 2) and
  the same values.csv before and after.
- The model bench's cold start (tb/coldstart.py on tests/cases/plant_tt, _ss_hot, _ff_cold and tt with one
  restart; cold.sh, 19:58-19:59 UTC): coldstart.json and the printed lines the same to the byte.
- tests/test_plant.py gains a short run (preset, a cut-short start, the loop closed and armed at cp_code 10, a
  missing and two late reference edges, a step taken twice from a snapshot) pinned by the digest of every event,
  the end state and its ord edge, taken from the model before the cut; the fast pump and tuning lookups against
  edge.Pump's and np.interp's to the bit; the open pulse's start in both orders; a snapshot that a later step
  does not touch. tests/test_plant.py, test_view.py, test_logic_bench.py, test_tb_env.py, test_startup_light.py
  and test_model_edge.py: 91 passed (20:01 UTC).

| run (UTC) | before | after |
|---|---|---|
| logic bench, design: before_correct 19:32-19:34, after_correct 19:48-19:50, main_after 19:59-20:01 | 203 CPU-s | 181, 164 |
| logic bench, fault: before_fault 19:34-19:39, after_fault 19:50-19:54 | 527 | 419 |
| view bench at tt: before_view 19:39, after_view 19:54 | 36 | 43 |
| pair f1, fault, cold_start_to_lock and reference_stops_mid_search, 19:55-19:56 | 34.5 user-s | 25.6 |
| pair f2, the same, 19:57-19:58 | 30.5 | 27.7 |
| pair d1, design, cold_start_to_lock, mode_hold, three_restarts_then_good, 19:57 | 23.5 | 17.8 |
| pair d2, the same, 20:03 | 24.5 | 21.4 |
| replay of the recorded calls, two pairs side by side, 20:04-20:05 | 24.8, 33.1 CPU-s | 16.6, 21.8 |
| the replay under cProfile, side by side, 20:02: Python calls | 19,139,852 | 8,966,410 |

The logic bench runs two simulator processes, so its before and after runs were taken one after the other; a
pair (pair.sh: tb/run.py, one process each) ran its old and new trees side by side on one core each. Other work
shared the 8-core machine (load 1.4 at 19:58) and the pairs' cuts range from 9 to 26 %. The plant alone (the
replay) takes a third less CPU and half the Python calls; the logic bench 11 to 19 % less on the design and
20 % on the fault. The view bench is mostly Icarus; its two runs were not paired and its 36 and 43 CPU-s say
nothing of the plant.

The compiled core comes from numpy 2's private module (numpy._core.multiarray); where a numpy has no such module the
plant takes np.interp itself, with the same numbers, only slower.

Not taken:
- A first cut that kept the nine-point arrays (np.interp's wrapper, np.outer and the float() calls gone, run
  and snapshot as now): the replay 33.9 to 30.7 CPU-s side by side (10 %, about 19:44 UTC), the same events.
- math.exp for the nine points: numpy's float64 exp on this machine (AVX-512) is its own SIMD routine, not
  libm's, and may differ in the last bit.
- The interpolation in plain Python (numpy's slope * (x - xp[j]) + fp[j]) and the preset's 2 x 2 matrix
  products by hand: a compiler or BLAS may fuse the multiply and add; both stay numpy's.

Failures met (cause, fix):
- The first run from /work/main ended SIGNOFF ERROR, no signoff/lecor.toml: started from the run folder; run
  again from /work/main.
- pair.sh's first pair ended "Bad substitution" at once: the script ran under sh; run under bash.

Open: the plant now imports numpy's private name numpy._core.multiarray.interp; a numpy that moves it fails at
import, and tests/test_plant.py compares it with np.interp. The preset's intervals (matrix products and exp;
42 % of the intervals in the replay, 4.5 of its 33 s under cProfile) are the largest part of what is left.

## The fault lf_r_half on a short bench

Row pfdcp_pm reads the pfdcp bench's oscillator gain and varactor load at the lock point, its pump sweep and its
filter fit, but not its lock run; in the fault lf_r_half's three runs that lock run (about 190 CPU-s each, made
anew under the run cache, as its deck holds lecor_lf) was most of the cost. The row's figure now comes from the
bench looplin (benches/looplin.py): the same three parts through the pfdcp bench's own functions (pump_sweep,
filter_values, oscillator_gain), the same decks, and no lock run. In the main run it takes every run from the
pfdcp bench at -40 C (or gives them to it); in the fault's copy only the filter's admittance runs again.

| check (`signoff sim`, one run cache, 2026-12-21 20:24-20:40 UTC) | before (run of a9229e2) | after |
|---|---|---|
| pfdcp at tt, -40 C | pm_deg 58.97, icp_lock_ua 304.07, c2_total_pf 1.83408, spur -91.8702 dBc; cpu_s 349 | the same but pm_deg (now looplin's) and the tone (vctrl_ripple_mv 0.0509, spur -93.6851: the Fourier integral above); cpu_s 182, its ac, dc and two lock-point runs taken from looplin, which started 20 s later and came to them first |
| looplin at tt, -40 C | | pm_deg 58.97, icp_lock_ua 304.07, c2_total_pf 1.8341, kvco 81.272 MHz/V, vlock 0.8714 V; cpu_s 75 |
| looplin in the patched copy (lf_r_half), -40 C | pfdcp's pm_deg 45.34 / 50.72 / 40.96 (tt / ss_hot / ff_cold, as recorded above) | 45.34 / 50.72 / 40.96; cpu_s 2 at tt (the filter's run alone; the rest taken), 98 and 108 at ss_hot and ff_cold, whose main runs were not in that cache |

## CI's cost after the second cuts (whole run of e68ac8b)

The whole `.ci/run` of e68ac8b in a clean clone with an empty HOME, nothing else running on the machine (clone
and a copy of the shared documents alone in their folder; 2026-12-21 20:17:54-21:06:00 UTC; `lscpu`: Intel(R)
Xeon(R) Processor @ 2.00GHz, 8 cores, the same host as the runs of e54821a and a9229e2) ended rc 0, array SIGNOFF
PASS and lecor SIGNOFF PASS (37 of 37 spec items in 2140 s, 3 of 3 faults in 651 s): 48.1 minutes and 297.8
CPU-minutes (293.5 user + 4.3 system), against 75.9 minutes and 471.9 CPU-minutes for e54821a, quiet, on the same
host: 37 % less CPU and 37 % less wall time. On the faster host the run of 653c850 took 224.9 CPU-minutes
against 464 here, so this run would be about 144 there (an estimate by that ratio, not a run there). Every row's
figure is that of the run of a9229e2 but the spur (the tone's new sum: worst -85.29 dBc against -85.48) and
power (57.043 against 57.030 mW, the transistor run's shorter window).

| bench or fault, CPU-minutes | e54821a (quiet) | a9229e2 (a release run beside it for 44 min) | e68ac8b (quiet) |
|---|---|---|---|
| loop | 84.2 | 88.4 | 55.2 |
| model | 66.8 | 56.3 | 43.6 |
| phases | 50.6 | 37.2 | 30.1 |
| osc | 27.3 | 32.4 | 28.6 |
| pfdcp | 34.3 | 32.8 | 25.7 |
| div | 20.9 | 20.9 | 15.9 |
| flow | 16.6 | 17.5 | 15.3 |
| arm | 13.1 | 14.4 | 14.9 |
| startup | 27.3 | 21.6 | 14.8 |
| outen | 10.3 | 9.8 | 9.9 |
| ripple | 21.1 | 19.9 | 7.2 |
| cpbias | (not built) | 5.8 | 5.8 |
| logic | 3.3 | 3.3 | 3.4 |
| view | 1.6 | 1.4 | 1.7 |
| looplin | (not built) | (not built) | 0.1 |
| fault cc_rb_swapped | 27.7 | 19.4 | 16.4 |
| fault search_inverted | 10.7 | 11.4 | 6.5 |
| fault lf_r_half | 53.6 | 13.5 | 0.2 |
| whole `.ci/run` | 471.9 | 409.0 | 297.8 |

(Bench figures: the sum of cpu_s that each bench printed over its corners, samples and temperatures, which counts
its ngspice runs; the rest of the whole is the unit tests, the layout, signoff's own checks and pip.)

The run cache took 81 runs in the main check and 21 in the faults' copies (each bench's "# runs taken" line).
Where the cuts came from, from the pairs and checks above: the first cuts (KLU in the large decks, shorter
divider and ISF decks, independent runs side by side, the fault aimed at a pfdcp row), the run cache (the loop and
ripple benches' fits, the pfdcp and osc benches' shared ramp, lf_r_half's lock-point runs), the fault on its
short bench looplin, the logic bench's cases ending at their first failed check, the plant model's cheaper
steps and the transistor run's 9 ns. No row's check was changed: the same rows, corners, samples and faults, and
every figure the same as before its cut or moved by no more than recorded above.

`make loop` on the same clone after that run (no run cache, so the bench made every run; 2026-12-21
21:09:43-21:24:21 UTC, the regulator's design runs on two to three of the eight cores beside it): the
layout, its message, then the loop bench at tt with every figure as in the whole run (settle_agree 6.56 %,
agree_pct 3.97 %, power 57.0433 mW, counts 32, rows met) and doc/plots/lock_tt.png drawn; 14.6 minutes and 23.0
CPU-minutes (1371.3 user + 9.6 system). Its message now says about 23 CPU-minutes, 15 minutes on 8 cores and 21
on 2; the 2-core figure is an estimate from its longest chain (the preset, band and curve runs, about 300 s, then
the transistor run, about 925 s), not a run on 2 cores.

## The arm bench's step

The pump's lock-run trials found the arm bench's ramp thresholds moving with the longest step (wide_dn_ns 0.9612
at 25 ps against 1.0053 at 50 ps), and the arm deck at 25 ps had not been run. It was run by hand (the deck of
a9229e2's run at tt with its longest step 25 ps, 2026-12-21 21:27-21:33 UTC, 256.8 CPU-s against about 157 at
50 ps) and judged by the bench's own code: wrong_way_count 0, cut cycles 45, pause cycles 10, wide in lock 0,
wide missed 0 over 61 lock cycles, the same as at 50 ps, so the row wrong_way_count does not depend on the step.
The ramp's thresholds, which gate no row, move by up to one of the ramp's own 45 ps steps (wide_up 0.9773 /
0.9720, wide_dn 1.0053 / 0.9612, cut_up 1.0951 / 1.0921, cut_dn 1.1157 / 1.1056 ns at 50 / 25 ps): within the
ramp's resolution. The bench keeps 50 ps.

## lecor_vreg: the regulator leaf

The figures in this section are of the leaf alone, before it carried the oscillator; the section "The oscillator
on regulated rails" has the cell as it is now and its figures.

The regulator of the architecture's "Supply rejection" plan, designed and measured alone for the vddo use (the
coils' centre taps, vb, vbb: 10-14 mA) with its filtered reference output vref_f for the varactor taps ("Lecor
design review", SR-6, SR-9). Files: analog/lecor_vreg.spice, benches/vreg.py, tests/test_vreg.py.

### Circuit and why

- Pass device: PMOS (pfet_01v8, 200 fingers of 10/0.15 um), not a native follower. A native NMOS
  (nfet_03v3_nvt) sits in the substrate, so with its source at 1.45 V its Vgs is about +0.25 V at 2.6 mA for
  100 um (scratch run, tt): 14 mA would need the gate at about 1.7 V, above vdd at ss_hot. 2 mm keeps the pass
  saturated at 14 mA with 0.25 V across it at ss_hot; 1 mm left it in triode there (below).
- Reference: a beta multiplier (delta-Vgs of a 1:4 pair across R1, 10 uA, lecor_bias's core with low-Vt PMOS
  mirrors) and vr = Vgs(M6) + I R2 = 0.73 V: M6 at W/L 20 is in weak inversion and falls about 0.4 mV/K, I R2
  (R2 about 10 k) rises as much. The core runs from vout, not vdd, so it sees vout's ripple. A start-up path
  (su, high while the core's diode is off) pulls the pass gate and the mirror gate down until the core runs.
- Main loop: a five-transistor ota on vdd (low-Vt NMOS pair 16/0.5, low-Vt PMOS loads, 80 uA) drives the pass
  gate. The gate's pole is dominant: the ota's output resistance with the pass Cgs and 1.6 pF MIM to vdd, so the
  gate follows vdd above the loop's crossing. On vout: 1.8 pF MIM, and 54 pF MIM through about 0.4 k, whose
  zero holds the no-load loop (the output pole is low there); more direct capacitance moves the light-load output
  pole into the crossing. Divider 68 k / 68 k (11 uA).
- vref_f: a native NMOS follower (nfet_03v3_nvt, 800/0.5 um) with its drain on vout, so vdd's ripple reaches it
  only through vout and the follower's gds/gm. Its gate is held by a second ota on vout (its output follows
  vout, not vdd) with 3.2 pF MIM to vss (the dominant pole), from a filtered copy of the reference (a second
  output branch, 0.5 M and 0.8 pF, about 400 kHz); vref_f = 1.8 x the copy, 1.30 V, 20 pF MIM. The copy exists so
  that charging the filter does not pull vr.
- en = 0 takes every gate to its rail (the pass gate to vdd, the follower's gate to vss, the core off); the
  start-up pull-up is off too.

### Figures (schematic)

Run: each corner's bench by hand, `SIGNOFF_HEADER=<sign-off run>/spec/cpbias/C/header.spice
SIGNOFF_NETLIST=<run>/cells.spice (a copy of analog/lecor_vreg.spice) SIGNOFF_DIR=<run> SIGNOFF_CORNER=C
SIGNOFF_VDD=V SIGNOFF_TEMP=T .venv/bin/python benches/vreg.py`, 2026-12-21 21:43:01-21:43:19 UTC, the three
corners side by side, the cell and bench as committed after e109eca, 16-18 CPU-s a
corner (Intel Xeon at 2.00 GHz). The bench is not in any signoff configuration. Loads: vout sinks a current
source (0, 0.5 mA, 14 mA), vref_f into 13 k at light and full load.

| figure | target | tt | ss_hot (1.71 V, 125 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|---|
| vout, full load / no load (V) | about 1.45-1.5 | 1.458 / 1.481 | 1.448 / 1.498 | 1.463 / 1.481 |
| vref_f, full load (V) | | 1.300 | 1.298 | 1.303 |
| dropout at full load (V): dc sweep, 1 % out of band | <= 0.2 | 0.068 | 0.078 | 0.064 |
| vout at vdd 1.71 V, full load (V) | | 1.457 | 1.448 | 1.461 |
| vout PSRR at 1 MHz, worst of three loads (dB) | >= 28 | 34.4 | 30.5 | 34.0 |
| vref_f PSRR at 1 MHz, worst of three loads (dB) | >= 46 | 51.3 | 48.5 | 49.6 |
| phase margin, least of both loops and three loads (deg) | >= 45 | 51.5 | 52.5 | 55.8 |
| main loop margin no / light / full load (deg) | | 64.6 / 51.5 / 58.7 | 75.0 / 52.5 / 67.9 | 63.8 / 55.8 / 61.6 |
| main loop crossing no / light / full (MHz) | | 12.1 / 34.4 / 52.8 | 8.4 / 26.7 / 33.1 | 15.5 / 38.6 / 56.3 |
| vref_f loop margin, least (deg) | | 65.4 | 59.5 | 71.4 |
| quiescent current, en on, no load (uA) | well under 250 | 159.8 | 160.8 | 163.2 |
| supply current, en off (uA) | nothing | 0.21 | 2.73 | 0.06 |
| settling from en, vout within 1 %, full load (us) | <= 0.32 (BIAS) | 0.067 | 0.100 | 0.047 |
| settling from en, vref_f within 1 % (us) | | 1.93 | 2.54 | 1.46 |

The probe both ways round agreed to 1e-8 deg. Four instances at about 160 uA each take about 0.65 mA. vout's
rejection is flat below about 300 kHz (33-41 dB at ss_hot over the three loads) and falls above the loop's
reach: at full load its least over 10 kHz-100 MHz is -2.0 / -1.4 / -1.7 dB, at 95 / 76 / 100 MHz (psrr.csv in
each run folder), where only the 1.8 pF and the load's own decoupling act. The en-off current at ss_hot is the 2 mm pass device's leakage at
125 C with its gate at vdd. The operating points agree with the transients' ends (vout 1.4577 / 1.4479 /
1.4635 V).

Also run by hand on the same cell (2026-12-21 21:44-21:46 UTC, the bench's ac deck with the full load set to
0.2, 2 and 10 mA): main-loop margin 52 / 54 / 54 deg at 0.2 mA, 53 / 52 / 59 at 2 mA, 57 / 63 / 61 at 10 mA (tt /
ss_hot / ff_cold); vref_f's loop 88 deg or more. And `.noise` of vout (0.5 and 14 mA) and vref_f, 200 points a
decade, 100 kHz to 1 GHz, at the three corners (21:43 UTC): no bump between 1 MHz and 1 GHz (the largest density there is at 1 MHz, the
falling low-frequency noise; cpbias's noise_peak reads 1.5-2.2 dB for vout, 3.5-8.6 dB for vref_f, both at 1
MHz). Densities (an estimate, from the devices' noise models): vout 196-314 nV/rtHz at 1-10 MHz and 540-720
nV/rtHz at 100 kHz; vref_f 39-64 nV/rtHz and 460-590 nV/rtHz.

### Design failures

- Reference on vdd (lecor_bias's core copied): vout's rejection was 22 dB even at 1 kHz, the reference itself
  -21 to -26 dB at 1 MHz (tt, 1.71 V). Cause: the beta multiplier without cascodes follows vdd through its mirror's Vds. Fix: the
  core on vout, with the start-up kick on the pass gate.
- vref_f from a PMOS pass on vout: 14 dB of loop gain at full load and vref_f following vout within 3 dB. Cause:
  0.1 V across the pass device (triode), and the ota's output so low that its input pair left saturation. Fix:
  the native follower, whose Vgs is near 0 at 0.12 mA with its source at 1.3 V.
- The follower's ota on vdd: vref_f 28 dB. Cause: a five-transistor ota's output follows its own supply, so the
  gate followed vdd. Fix: that ota on vout, and the gate's capacitor to vss.
- Ota loads of pfet_01v8 in the follower's ota on vout: vref_f still followed vout within 3 dB at 10 kHz. Cause
  (from the operating point, not probed device by device): pfet_01v8's |Vgs| of about 0.9 V put the mirror node
  near 0.6 V under a 1.5 V supply, leaving the input device little Vds. Fix: low-Vt loads (as in lecor_cp_ota):
  vref_f 44-51 dB.
- vout moved with temperature: 1.418 V at ff_cold to 1.543 V at ss_hot, which left 0.17 V across the pass at
  1.71 V and 13 dB. Cause: M6 (W/L 2 at 10 uA) near its zero-temperature-coefficient point, so only I R2 (PTAT)
  moved. A PNP (Vbe + I R2, 1.25 V) was flat but left the core's output branch and the otas no room under a
  1.45 V rail (at vout 1.43 V, full load: vout 23-24 dB, vref_f 30-32 dB); a divided 1.25 V from vr to ground
  gave the self-supplied core a second operating point (the operating point found vout at 0.63-0.95 V at some
  corners). Fix: M6 at W/L 20 in
  weak inversion and R2 about 10 k: vr 0.73 V, vout 1.448-1.464 V at the three corners.
- Slow start: vout within 1 % only after 0.43-0.76 us. Cause: the filter (0.5 M, 0.8 pF) charging from vr pulled
  vr by a few percent for its whole time constant. Fix: the filter's own copy of the reference branch (10 uA):
  0.05-0.10 us.
- Loop margins 0-11 deg with 100 pF directly on vout, and 35-37 deg near 0.5 mA at tt once no and full load were
  met (the light-load output pole inside the crossing; found by a load sweep, which the bench did not do). Fix:
  the gate's pole dominant, 1.8 pF direct, the RC snubber for the no-load zero; the bench measures a light load.
- 1 mm pass: 19 dB at ss_hot, full load. Cause: 0.25 V across it, out of saturation, gm ro low. Fix: 2 mm and
  vout about 1.45 V.

### Not done

- Only the vddo use is measured. vddb (11-13 mA) and vddd (about 3 mA) set mp and mcs and need their own runs;
  the bypass mode (a CTRL bit) is not built.
- The start-up kick pulls the pass gate to vss until the core runs, so vout overshoots to 1.74 V (tt), 1.60 V
  (ss_hot) and 1.84 V (ff_cold) for some tens of ns after en (the transients above); with the tails on in BIAS
  that reaches the tanks. A softer kick is still to design; the oxide check (osc bench's vox_max_v) has not seen
  it.
- vref_f settles in 1.5-2.5 us, past BIAS; the search's first count starts about 2.3 us after reset.
- Rejection above about 30 MHz rests on the load's decoupling, which is not in the bench.
- No mismatch samples (the otas' offset moves vout), no layout: about 41,000 um2 of MIM an instance.
- The regulator's noise is not in the jitter estimate yet.

### Start-up

Two things kept the regulator from being ready inside BIAS ("Lecor logic: reference", "Sequence and timing": 32 reference
cycles, 0.32 us, with the tails on).

- vout overshoot. Cause: the start-up kick (MS, 1/0.5 um at the full gate drive) pulled the pass gate towards
  vss until the core ran; by then the gate was 0.2-0.4 V below its regulated level, and the 80 uA ota needs
  tens of ns to bring it back, while the pass device charges vout's 56 pF. The strong kick on the core's mirror
  (MS2) also took vr to about 0.85 V for some ns, so the loop itself aimed high. Fix: a limited kick. MS drives
  the gate through about 80 k (15-20 uA, with little spread between corners); a second path (MKP, MKN) pulls
  harder only while vout is below g1 - |Vth|, which brings the gate to the pass threshold quickly and lets go as
  vout rises; MS2 is weak (0.42/4 um).
- vref_f settling. Cause: the filter (0.5 M, 0.8 pF) settles within 1 % in about 4.6 time constants, and the
  follower's gate (3.2 pF) slews from the 20 uA ota. Fix: a start-up window in the cell. x charges from a copy of
  the core's current (about 0.6 uA into about 0.1 pF) once the core runs, and en = 0 resets it. While x is low
  a transmission gate (MBY, MBN) bypasses the filter's resistor and a 10 uA copy biases an extra tail of 80 uA
  in the follower's ota (A2: 100 uA in all), so that vrf follows vrb and the gate slews about five times
  faster. The boost's switch is gated by x itself, so the boost fades over about 50 ns; the bypass opens after it,
  at a higher x (a ratioed inverter, pmos 0.42/0.5 against nmos 0.42/8), so that the fade does not move vrf. The filter is now 1 M and 0.4 pF
  (the same pole), which halves the charge the copy delivers at start. In steady state x sits at vout: no
  current, the bypass and the boost off.

The bench now starts four copies from en (T_EN = 20 ns): en alone with the supply up ("step") and the supply
ramping up together with en over 10 ns ("ramp"), each at no and full load. overshoot_pct is the worst of
100 (vout's peak after en / its final value - 1), the final value being the mean over the run's last 10 %;
settle_us and settle_ref_us are the worst of the four. The ota subckt gained a port (nbx, the start-up tail), so
the probed cell reads the ota's node count from its own subckt line.

Figures (schematic). Run: each corner's bench by hand as above (`SIGNOFF_HEADER=<sign-off run>/spec/cpbias/C/header.spice
SIGNOFF_NETLIST=<run>/cells.spice SIGNOFF_DIR=<run> SIGNOFF_CORNER=C SIGNOFF_VDD=V SIGNOFF_TEMP=T
.venv/bin/python benches/vreg.py`), the bench as changed here. Before: the cell of a205e84, 2026-12-21 22:10:53 UTC,
the three corners side by side. After: the cell as changed here, 22:14:58-22:15:35 UTC. Uncommitted work tree on
a205e84; 30-37 CPU-s a corner after (the tran run of four copies), 19-24 before.

| figure | target | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|---|
| vout overshoot after en, worst of four (%) | <= 5 | 20.1 / 1.40 | 12.8 / 0.29 | 27.1 / 4.21 |
| step, no / full load (%) | | 20.1 / 17.3 -> 1.24 / 0.22 | 12.8 / 10.5 -> 0.29 / 0.14 | 27.1 / 24.6 -> 3.99 / 3.57 |
| ramp, no / full load (%) | | 19.2 / 19.2 -> 1.40 / 0.21 | 11.8 / 10.3 -> 0.25 / 0.14 | 26.9 / 24.7 -> 4.21 / 3.94 |
| vout within 1 %, worst of four (us) | <= 0.32 (BIAS) | 0.074 / 0.212 | 0.106 / 0.245 | 0.057 / 0.168 |
| vref_f within 1 %, worst of four (us) | <= 0.30 | 1.95 / 0.321 | 2.55 / 0.354 | 1.47 / 0.263 |
| vref_f within 1 %, step no / full load (us) | | 1.93 / 1.93 -> 0.215 / 0.319 | 2.49 / 2.54 -> 0.235 / 0.352 | 1.47 / 1.46 -> 0.186 / 0.260 |
| vref_f within 1 %, ramp no / full load (us) | | 1.95 / 1.94 -> 0.222 / 0.321 | 2.55 / 2.55 -> 0.232 / 0.354 | 1.47 / 1.47 -> 0.192 / 0.263 |
| vref_f PSRR at 1 MHz, worst of three loads (dB) | >= 46 | 51.3 / 50.7 | 48.5 / 47.9 | 49.6 / 49.0 |
| vout PSRR at 1 MHz, worst of three loads (dB) | >= 28 | 34.4 / 34.4 | 30.5 / 30.5 | 34.0 / 34.0 |
| phase margin, least of both loops and three loads (deg) | >= 45 | 51.5 / 52.2 | 52.5 / 53.0 | 55.8 / 55.8 |
| main loop margin no / light / full (deg), after | | 60.8 / 52.2 / 60.9 | 70.7 / 53.0 / 69.3 | 60.2 / 55.8 / 63.1 |
| quiescent current, en on, no load (uA) | well under 250 | 159.8 / 159.8 | 160.8 / 160.9 | 163.2 / 163.2 |
| supply current, en off (uA) | nothing | 0.21 / 0.21 | 2.73 / 2.73 | 0.06 / 0.06 |

vout (1.448-1.463 V at full load, 1.481-1.498 V at no load), vref_f (1.298-1.303 V), the dropout (0.064-0.078 V)
and vout at 1.71 V are the same to the printed digits. The main loop's margins moved by up to 4.3 deg (not traced
to a device; A1 carries the new tail device, off): the least is still at light load. vref_f's rejection
lost 0.6-0.9 dB at every load (not traced to a device). The start-up tail adds 80 uA in A2 for about 0.2 us after
the core runs, not in iq.

Failures met (scratch runs, schematic, 2026-12-21 21:51-22:14 UTC: a deck of the four start-up copies with internal
nodes, 3 us, at the three corners):
- A weaker kick alone (MS at 0.42/2 or 0.42/4): overshoot 0.3-6 %, but vout within 1 % only after 0.28-0.48 us at
  ss_hot, full load. Cause: the gate's slow walk from vdd to the pass threshold. Fix: the resistor-limited kick
  with the fast path MKP/MKN.
- Faster starts, each against ff_cold's overshoot (worst of four): a low-Vt MKP 5.7 %, with su's pull-up at
  0.42/2 as well 7.5 %, and with MS2 at 0.42/1 as well 11.3 %; MS2 at 0.42/1 alone 5.4 %; MKP/MKN at 4/0.5 5.0 %,
  at 8/0.5 7.0 % (high-Vt, meant to let go earlier at no load: 5.1 % and 7.0 %, vref_f at full load no sooner).
  vout within 1 % came up to 0.12 us sooner. Not kept.
- The start-up tail also in the main ota (A1): ff_cold's overshoot 5.3 % (4.2 % without). Not kept.
- A capacitor (0.3 and 0.5 pF) from g1 to an inverted su, meant to lift the gate when the kick lets go: at full
  load vout was still at 0.68-0.78 V at 3 us (tt, ss_hot). Cause not probed (a second state of the core on vout or a
  slow recovery); not kept.
- The bypass as a pmos alone gated by x's slow ramp: vrf lagged vrb by 20-50 mV. Gated sharply but alone (Vsg
  0.73 V): vrf rose 5-7 mV above vrb when the boost ended, and stayed there for the filter's 0.4 us. Cause
  (an estimate, not probed device by device): the step of A2's tail node coupled through its input pair's gate
  capacitance (some 45 fF) while the pmos held vrf too loosely. Fix: the nmos half, the boost faded by x itself,
  the bypass opened after it.
- A shorter window (x's current four times): the bypass opened before vrb had settled and vref_f took 0.5-1.1 us.

Open:
- vref_f within 1 % in 0.32 / 0.35 us at tt / ss_hot at full load (0.26 us at ff_cold; 0.19-0.24 us at no load),
  against 0.30 us: it waits for vout, which at full load is within 1 % only after 0.20-0.25 us. A faster full-load
  start costs ff_cold's overshoot (above); a start that regulates from the first ns (a soft-started reference with
  the ota alive before the core) is not designed.
- ff_cold's overshoot is 4.2 % against 5 %: little margin, and no mismatch or supply-slope cases (only 10 ns).
- vref_f's noise with the 0.4 pF filter (kT/C higher than with 0.8 pF) is not rerun; the oxide check has not
  seen the new start-up.

## The oscillator on regulated rails

The architecture's "Supply rejection" plan for the oscillator ("Lecor design review", SR-6, SR-10): the four coils'
centre taps, vb and vbb on vddo, the varactor taps from vref_f, both from one lecor_vreg instance in lecor_pll
(`xrego vdd vss bias_en vddo vref_f lecor_vreg mp=200 mcs=30`), enabled with the bias. The divider, the buffers and
the bypass mode are not part of this step.

### Wiring

- lecor_tank has two more ports, vddo and vref. Its old ladder from vdd (vk3 0.725 vdd, vb 0.69, vk2 0.55, vk1 0.36,
  vbb 0.33) is split in two: vddo -> vb -> vbb -> vss (24 uA), and vref -> vk2 -> vk1 -> vss with vk3 = vref
  itself (25 uA; the four tanks take about 0.1 mA of vref_f). The taps never follow a rail: their -40 MHz/V would
  turn the rail's ripple into pushing (SR-6). Each tank holds 0.4 pF of MIM from vddo to vss at its coil's centre
  tap (XCd5), so the tail's 2f current closes there and not through the rail's wire. vdd remains only for the
  tanks' enable inverters.
- lecor_osc has ports vddo and vref_f; the coils' centre taps are on vddo.
- The oscillator benches put the regulator in their decks as lecor_pll holds it (osc.RAILS); lecor_vreg is in the
  configuration's cells and in the cell list of every bench that holds the oscillator (and in the crossing
  corners' configuration). The model's passive-noise run holds the tank nodes at vddo (0 V sources from vddo),
  not at vdd, and the varactor gates' noise it reads now includes the regulator's vref_f.

### The regulator under the oscillator's load

Bench vreg (benches/vreg.py) is now in the configuration with project rows on lecor_vreg at tt, ss_hot and ff_cold,
each at -40 and 125 C: vreg_pm (least phase margin of both loops at no, light and full load, at least 45 deg),
vreg_vout (1.40-1.55 V at full load), vreg_dropout (at most 0.2 V), vreg_settle and vreg_settle_ref (vout and
vref_f within 1 % of their final value at most 0.32 us after en: inside BIAS), vreg_iq (at most 330 uA an
instance: the plan's three instances within 1 mA). The bench's loads now carry the tanks' decoupling (the kit MIM
as XCd5, four of them, about 1.6 pF on vout) at every load. The bench measures the operating points, the supply
sweep, the rejection and the start-up before the loop gains, each on its own: a figure the circuit does not have
(a loop gain that never rises above 1, an output that does not settle) is not printed, a '#' line says why, and
signoff fails its row as not measured; a failed run or a garbled file still exits 1.

Failures met (cause, fix), scratch decks and `signoff sim signoff/lecor.toml vreg --corner C`, schematic,
2026-12-21 23:22 to 2026-12-22 01:11 UTC:
- The load's 1.6 pF cost 4-5 deg at light load (least margin 47.8 / 48.2 / 52.4 deg at tt / ss_hot / ff_cold,
  at each corner's own temperature). No change was needed for it alone.
- vref_f within 1 % only after 0.321 us (tt) and 0.354 us (ss_hot) at full load. Causes: the boosted xa2 settled
  28 mV off its aim with its 4 um loads; the boost faded after the filter's bypass had opened and kicked vrf
  5-8 mV high for the filter's 0.4 us; vout itself waited for the resistor-limited kick. Fixes: xa2's loads 16 um
  (ml=4), the boost ended sharply before the bypass opens (XMBO 4/0.15), a longer window (Cx 0.16 pF), the kick
  through 20 k (80 k before), and Cr 0.4 pF so that the reference rises no faster than vout can follow (with the
  stronger kick vr had peaked 3.3 % high and vout overshot 6.5 % at ff_cold). A doubled boost tail alone made it
  worse (0.494 us at tt).
- With the rows at both temperature ends (2026-12-21 23:58-00:05 UTC), ss_hot at -40 C missed: margin 44.86 deg
  (main loop, light load) and vref_f 0.395 us; and at 125 C the rejection at light and no load fell (ff_cold
  125 C light load: vout 23.8 dB, vref_f 42.3 dB). Causes: the pole at fb (Rt || Rb, 34 k, with xa1's input);
  at ss -40 C the pass turns on only with its gate under about 0.67 V, while the fast kick (a standard-Vt
  device) stopped pulling near 1 V, and xa2's boost tail sat in triode at its 60-75 mV node (45 of its 100 uA);
  at 125 C the short pass needs only 0.22-0.36 V of Vsg at light load, so its gate sits near vdd where xa1's
  4/0.5 loads neared triode (the loop's dc gain 18-28 dB). Fixes: XCt, about 35 fF across Rt (ss_hot -40 C
  light load 44.8 -> 57.8 deg); the fast kick a narrow low-Vt device (0.7 um; 2 um gave 10.5-11.3 % overshoot at
  125 C, 0.42 um 0.323 us at ss_hot); the boost tail in weak inversion (32 fingers of 2.5 uA on a four-finger
  diode) with 32 um inputs; Cg2 2.4 pF (3.2 before); xa1's loads 32 / 1 um (ml=8 ll=1). Tried and not kept: Cg1
  0.8 pF, xa1 at 120 uA, the pass at l=0.18 or 0.25 (8.8-22 % overshoot cold), kicks of 14 k and 17 k, kicks
  gated by a replica of the pass or by an inverter on vout, a wider filter bypass, xa2 with 64 um inputs.

Figures after (schematic; `signoff sim signoff/lecor.toml vreg --corner C`, 2026-12-22 01:05:48-01:11:01 UTC,
every vreg row met):

| figure | tt -40 C | tt 125 C | ss_hot -40 C | ss_hot 125 C | ff_cold -40 C | ff_cold 125 C |
|---|---|---|---|---|---|---|
| least margin, both loops, three loads (deg) | 59.4 | 52.9 | 57.8 | 54.4 | 61.4 | 51.1 |
| vout at full load (V) | 1.460 | 1.451 | 1.467 | 1.440 | 1.461 | 1.483 |
| vref_f at full load (V) | 1.292 | 1.321 | 1.287 | 1.300 | 1.302 | 1.360 |
| dropout (V) | 0.059 | 0.073 | 0.061 | 0.072 | 0.059 | 0.078 |
| vout within 1 % (us) | 0.178 | 0.139 | 0.273 | 0.196 | 0.119 | 0.145 |
| vref_f within 1 % (us) | 0.195 | 0.236 | 0.307 | 0.313 | 0.181 | 0.171 |
| overshoot (%) | 1.56 | 1.19 | 4.41 | 4.70 | 1.94 | 0.07 |
| quiescent current (uA) | 134.5 | 189.7 | 115.0 | 159.2 | 163.2 | 241.4 |
| vout PSRR at 1 MHz, light / full load (dB) | 36.4 / 34.6 | 35.6 / 34.4 | 36.7 / 32.7 | 36.4 / 31.5 | 35.3 / 34.6 | 30.6 / 34.5 |
| vref_f PSRR at 1 MHz, light / full load (dB) | 51.4 / 49.4 | 52.9 / 51.5 | 51.0 / 46.7 | 53.7 / 48.5 | 50.7 / 49.8 | 47.8 / 51.4 |

Margins that are thin: vref_f's settling at ss_hot (0.307 and 0.313 us against the 0.32 us row); the overshoot
there (4.41 and 4.70 %; the fast kick's width trades it against the settling); vref_f's rejection at ss_hot
-40 C, full load (46.7 dB). At no load the rejection at ff_cold 125 C is 21.3 dB (vout) and 39.0 dB (vref_f):
the short pass device's own gain there is about 5 (a pass at l=0.18 gave 38 dB but overshot 9-11 % cold). No
load happens only in RESTART, with the tails off. vref_f drifts from 1.29 to 1.32 V over temperature at tt (1.30
to 1.36 V at ff_cold). Cause: not the 0.73 V reference (-6.4 mV over 165 K at tt), but xa2's systematic offset
(-18.7 mV at -40 C, +4.1 mV at 125 C): its output, the native follower's gate, and its diode side swap order
under vout over the range. Not mended: it moves the oscillator's tuning at the temperature ends, which the range
rows below absorb; a cascoded xa2 would also slow the start at ss -40 C, its critical path.

Faults (patches applied to a copy; `signoff sim signoff/lecor.toml vreg --corner tt`, 2026-12-22 01:16 UTC):
- vreg_snubber_r_missing (Rs left out, Cs straight to vss): vreg_pm 9.8 / 15.3 deg at -40 / 125 C, vreg_settle
  and vreg_settle_ref missed too; vout, dropout and iq met. The configuration's fault on vreg_pm.
- vreg_inputs_swapped (xa1's inputs exchanged, positive feedback): vreg_vout 0.730 / 0.617 V, missed by value;
  no loop gain rises above 1, so the bench prints no margin (and no dropout). The configuration's fault on
  vreg_vout. Before the bench's change it stopped at that first margin and exited 1, which signoff counts as no
  catch.

### The loop bench's start

**Failure: the loop bench's transistor run lost its oscillator** (`signoff sim signoff/lecor.toml loop --corner tt`,
2026-12-21 23:22-23:37 UTC: "count_and_sign: 4 paired divider edges, need 11"). Cause: the deck's `.ic` put the
tank nodes at vdd +- 50 mV, a forward-phased start; with the coils' centre taps on vddo (about 1.46 V) the
operating point held about 0.35 V across each 3 ohm coil half, some 100 mA, and the ring stopped after 8.5 ns
(ck0's last edge; the supply current 14 mA against about 31). Fix: the forward-phased charge kicks the osc and
phases benches use (15 mA for 50 ps a stage, stage k k/8 of a period later) in place of the tank nodes' `.ic`;
the `.ic` keeps vctrl and C1. A hand rerun of the failed run's deck with the kicks (23:37-23:50 UTC, the first
tank on the rails) gave 11 divider edges, 32 counts each, and 55.43 mW.

### The start-up bench and the regulator's start

**Failure: startup_forward = 0 at tt and ss_hot** (`signoff sim signoff/lecor.toml startup --corner C`, the tank
recentred below, 2026-12-21 23:45-23:52 UTC). Cause: the bench ramps the supply with everything enabled, and
the ring grows only once vddo passes about 1.35 V; from the ramp, vddo is at 90 % about 170 ns later at ss_hot
(it stalls near 0.95 V while the tanks' pairs turn on and draw their current), past the bench's 130 ns. With the
deck run to 300 ns by hand (ss_hot) the ring chose the forward mode, full about 15 ns after vddo's 90 %. Fix: the
bench runs 250 ns (inside BIAS, 0.32 us). `signoff sim signoff/lecor.toml startup --corner ss_hot` at 300 ns,
2026-12-22 00:18-00:33 UTC: forward 1, code 000, lag 45.1 deg, ring start 184.2 ns after the supply's 90 %, 841
CPU-s (about 2.3 times the 130 ns deck's). At 250 ns with the cells as committed (01:33-01:58 UTC): forward at
tt, ss_hot and ff_cold, ring start 109.7, 175.2 and 66.7 ns, lag 45.0-45.1 deg, 651-820 CPU-s a corner. The final
swing in that deck (band 8, strong coupling) is under the old design's at tt and ff_cold (0.771 and 0.805 V
against 0.861 and 0.935 V; ss_hot 0.636 against 0.627), while the osc bench's deck at strong coupling, band 8,
gives the new tank more (0.894 against 0.846 V at tt); in the start-up deck the tails carry 1.93 of their
2.2 mA, so lecor_bias's reference there may be part of it (not isolated).

### Oxide stress with lecor_bias's own tail currents

The scratch check of "Oxide stress at the crossings" repeated on the rails: the osc bench's oxide deck (band 0,
window top, eight whole buffers) with lecor_bias's own outputs in place of the ideal 200 and 100 uA references
(scratch, /work/runs/s4/lead/voxbias/run.py; schematic with the array extracted; tank and regulator of 01:12 UTC;
2026-12-22 01:21-01:31 UTC):

| case | before (vdd rail) | on vddo, strong coupling | on vddo, normal coupling |
|---|---|---|---|
| ss_rc_low, 1.89 V, -40 C | 2.026 V | 1.918 V (top varactor slice, Vgs) | not run |
| ss_rc_low, 1.89 V, 27 C | 2.295 / 2.071 V | 2.145 V (cross pair, Vgd) | 1.991 V (top varactor slice, Vgs) |
| ff_cold, 1.89 V, 125 C | 2.166 / 2.003 V | 2.038 V (top varactor slice, Vgs) | 1.992 V (top varactor slice, Vgs) |

The lower tank dc took 0.08-0.15 V off, not enough: lecor_bias's +43 to +53 % there still drives the swing past
the limit, and the top slice's tap rises with vref_f's drift (1.36 V at ff_cold 125 C). Stays listed
(osc-vox-bias): it needs tail references with less spread or an amplitude loop.

### The tank recentred on vddo and vref_f

First guess (vb 0.65 vddo, vbb 0.41 vddo, vk2 0.76 and vk1 0.50 of vref, vk3 = vref, every other size as before):
`signoff sim signoff/lecor.toml osc --corner tt`, 2026-12-21 23:18-23:21 UTC: the band ends within 0.1 % of before
(tt -40 C 2.8203-3.4992 GHz against 2.8221-3.5001).

**Failure: the swing 10-28 % under the old design's** (ss_hot: band 15 at the window bottom 0.490 V at -40 C and
0.274 V at 125 C against 0.572 and 0.380; Kvco 92.9 MHz/V at -40 C). Cause: not the cross pair's triode, as first
thought. The lvt pair's Vgs at 1 mA, with the tail's body effect, is 0.67-0.77 V, so vb at 0.65 vddo (0.95 V) left
the tail node at 0.18-0.28 V and the tail device out of saturation: 1.64 mA of its 2 mA at ss_hot 125 C. Hand
variants of the band-end decks (ss_hot 125 C, tt -40 C) showed the hot corners gm-limited (the gate's share a of
the swing helps, the tail current little) and the cold ones current-limited. Fix: vb 0.76 vddo (the tail keeps
about 0.3 V hot), the tail 2.2 mA (M5 176 um against a 4 um diode, x44; Vdsat 0.19 V hot), Cx 225 fF (a about
0.82). The four tanks then draw about 10.9 mA from vddo (12.9 mA with strong coupling).

**Failure: Kvco 89.3 MHz/V at ss_hot -40 C (limit 90) and the top varactor slice's Vgs 1.892 V at ff_cold 125 C**.
Cause: the cold tuning curve is flat at 88-92 MHz/V from about 0.75 V to the window's top, so wherever 3.2 GHz
falls Kvco is near 89; and the top slice, whose tap is vref_f itself (1.35 V at ff_cold 125 C), took 1.5 Cmax of
coupling and so most of the swing. Fix: that slice's coupling Ca3 150 -> 135 fF (120 fF cut the hot overlap to
24.9 %; other screens, a narrower top slice, a lower vk2 or vk1, moved Kvco the wrong way or cost overlap).

Result (schematic, `signoff sim signoff/lecor.toml osc --corner C`, 2026-12-22 01:17-01:31 UTC, the regulator as
committed):

| corner, temperature | fmin (GHz) | fmax (GHz) | overlap (%) | Kvco at the lock point (MHz/V) | swing (V) | oxide (V) |
|---|---|---|---|---|---|---|
| tt -40 C | 2.8249 | 3.5048 | 39.0 | 85.3 | 0.907 | |
| tt 125 C | 2.8321 | 3.5002 | 30.1 | 76.8 | 0.832 | |
| ss_hot -40 C | 2.6753 | 3.3314 | 33.3 | 87.7 | 0.996 | |
| ss_hot 125 C | 2.6829 | 3.3294 | 26.7 | 77.9 | 0.883 | |
| ff_cold -40 C | 2.9907 | 3.6944 | 42.2 | 82.3 | 0.846 | 1.890 |
| ff_cold 125 C | 2.9980 | 3.6860 | 33.4 | 73.7 | 0.730 | 1.890 |

Margins beyond the rows: fmin 3.9 % under 3.12 GHz, fmax 1.5 % over 3.28 GHz, overlap 26.7 % (row 20, aim 25),
Kvco 73.7-87.7 MHz/V (aim 60-90). Every band at both window ends swings at least as much as before (worst ratio
1.024). The oxide figure is the tanks' enable inverters at the 1.89 V supply; the largest analog stress, the top
varactor slice's gate, is 1.873 V (hand run). The varactor load on vctrl at the lock point is 2-9 % higher than
before (1.05-1.48 pF). vref_f's drift with temperature (above) moves the taps and so the curve; the range rows
above hold it.

### The ripple bench in the form S_rail x PSRR + S_direct

benches/ripple.py now takes the oscillator's pushing from vdd at 1 MHz, at the corner's lock point, as the
architecture's "Supply rejection" measurement (SR-10) asks:
- the rails' operating point: the oscillator with lecor_bias and its regulator, an op, with 0 V sources on vddo
  and vref_f (an op, not a transient's mean: the tails are current sources and the ladders resistors; by hand at
  tt the op's current was 6 % under a 13 ns transient's mean, which moved the rejection by 0.07 dB);
- S_vddo and S_vref: two copies each, that rail held at its value +- 10 mV and the other at its value, vdd fixed,
  the regulator taken out;
- S_direct: two copies on vdd +- 10 mV with both rails held; lecor_bias feeds the tails and the eight lecor_obin
  (as lecor_pll does; the old copies fed each lecor_obin from an ideal 25 uA source, which read 3.85 against
  2.24 MHz/V at tt), lecor_obin's loads and the tanks' enable inverters are on the copy's supply;
- H_vddo and H_vref: an AC run of lecor_vreg as lecor_pll holds it, vout sinking the measured current with the
  tanks' decoupling (read from lecor_tank and lecor_osc), vref_f into a resistor that draws its measured current;
- osc_push_mhz_v = |S_vddo| |H_vddo| + |S_vref| |H_vref| + |S_direct|, the parts as if in phase, and pj_osc_ps
  from it;
- the pump's path around the regulator (lecor_cp's V_mid is vdd/2): three pump copies with UP and DN both on at
  the lock point on vdd + 10 mV, vdd, vdd - 10 mV; in lock Icp (t_div - t_ref) + i_net t_ov = 0, so the detector
  sees -(di_net/dV) t_ov / Icp a volt (t_ov from the model bench's detector run); pj_cp_ps through the closed
  loop as the divider's part. Left out: the static mismatch times the overlap's change with vdd, and Icp's change.
pj_pp_ps is the sum of the oscillator's, divider's, pump's and buffers' parts, each printed on its own line.

The copies' pairs are precise: 20 mV offsets or reltol 1e-4 change each S by 0.4 % or less (by hand, tt).

Figures (schematic; `signoff sim signoff/lecor.toml ripple --corner C`, 2026-12-22 01:07-01:19 UTC):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| S_vddo / S_vref / S_direct (MHz/V) | 9.20 / -56.57 / 2.49 | 14.19 / -69.51 / 0.39 | 8.15 / -50.55 / 4.23 |
| regulator's rejection at 1 MHz, vddo / vref_f (dB) | 35.2 / 51.5 | 32.5 / 49.6 | 34.8 / 49.9 |
| osc_push (MHz/V, row at most 0.55) | 2.80 | 0.96 | 4.54 |
| the pump, cp_push (ps/V) | -5.43 | 0.10 | -6.36 |
| pj parts, oscillator / divider / pump / buffers (ps) | 1.91 / 16.61 / 0.13 / 1.95 | 0.72 / 20.55 / 0.002 / 2.68 | 3.36 / 12.34 / 0.17 / 1.40 |
| pj_pp_ps (stretch row at most 1) | 20.6 | 23.9 | 17.3 |

Before (the old form, tt, 2026-12-21 23:23 UTC, the oscillator's copies with the regulator in them): 2.55 MHz/V,
20.3 ps, 441 CPU-s against 492-601 now (without the run cache).

**Miss: osc_push, 0.96 to 4.54 MHz/V against 0.55 (first attempt, the rails).** The rails give 0.31 (tt), 0.57
(ss_hot) and 0.31 (ff_cold) MHz/V; the rest is the direct path around the regulator. Copies on vdd +- 10 mV with
the rails held, one path changed at a time (by hand, tt, 2026-12-21 23:27-23:30 UTC): 2.24 MHz/V as the bench has
it; 0.86 with the tails' references ideal; 2.47 with every reference ideal (lecor_obin's loads and the enable
inverters alone on vdd); 0.63 with lecor_obin's loads on a fixed 1.8 V. So lecor_obin's load resistors on vdd push
about 2.5 MHz/V alone (the input pair's drains follow vdd, and their capacitance reaches the tank through the
50 fF input coupling), partly cancelled by its bias current rising with vdd, and lecor_bias's tail references
add 0.6-1.4 MHz/V. Either alone is over the row. The fix lies in those cells (lecor_obin's loads off vdd, the
tails' reference independent of the supply) and, at ss_hot, in more rejection of vddo or less of the tank's
pushing from it. Listed in signoff/pending.

The method checked against open-loop transients (by hand at tt, 2026-12-21 23:57 to 2026-12-22 01:07 UTC; the
oscillator with its regulator and lecor_bias, vctrl held, 10 mV of sine on one source; the phase modulation fitted
over every rising zero crossing of the four stages; an estimate of the bound's error, not a bench figure):

| source of the sine | measured, in phase / quadrature (MHz/V) | the bench's static part |
|---|---|---|
| vdd, 1 MHz, whole oscillator | 1.728 / -0.044 | bound 2.865 |
| vddo alone, 1 MHz | 9.77 / -11.62 | S_vddo 9.20 |
| vref_f alone, 1 MHz | -56.87 / 8.72 | S_vref -58.30 |
| vdd, rails held, 1 MHz | 1.583 / 0.035 | S_direct 2.54 |
| vdd, 10 MHz, whole oscillator | 4.05 / -6.01 (7.25) | bound 6.05 |
| vddo alone, 10 MHz | -37.0 / -30.1 (47.7) | S_vddo 9.20 |

At 1 MHz the bound holds (1.73 against 2.87 MHz/V) because the direct path dominates it; the direct path at
1 MHz is under its settled static value (part of it is slower than 1 us; not found) and the static pair read in
the bench's 13 ns window is 7 % under its value settled over 300 ns. vddo's part has a quadrature term the static
form cannot see: the varactor gates sit on their taps through 30 k and are coupled to the tank through Ca (a
corner of 10-20 MHz), so the tank's common mode reaches them; at 1 MHz |S_vddo| is 1.6 times the static value
(0.28 against 0.17 MHz/V after the regulator at tt), and at 10 MHz the static form fails (7.25 against a 6.05
bound). Before the design comes near the row, the vddo term must carry that high-pass. The divider's half of the
check is not run.

### Jitter with the regulator's noise

The model bench's jitter estimate (from `.noise` and the impulse sensitivity function, not a simulated figure)
now sees the regulator: its passive-noise run holds the regulator in the deck, so the varactor gates' noise holds
vref_f's. Whole run of be682ae (2026-12-22), against that of e54821a:

| share (fs) | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator, varactor gate bias (now with vref_f's noise) | 243 (43) | 320 (54) | 190 (35) |
| oscillator, tail mirror diodes | 130 (59) | 125 (43) | 110 (108) |
| total, rms 10 kHz to 40 MHz | 428 (338) | 526 (407) | 377 (329) |

vref_f's noise (an estimate from the devices' models, tt, full load: about 540 nV/rtHz at 100 kHz and 110 at
1 MHz) reaches the taps whole, and the taps carry about -58 MHz/V. The total stays under the stretch row's 1.2 ps
and the specification's 1.5 ps. The tail mirror's share doubled at tt and ss_hot; the mirror is now a W 4
diode into M5's 176 (x44, 2.2 mA) against W 2 into 80 (x40) before; the cause was not isolated. vddo's own noise on the coils' centre
taps (S_vddo about 9-14 MHz/V) is not in the estimate. A larger filter capacitor in lecor_vreg (0.4 pF now) would
cut vref_f's share; not tried.

### The crossing corners on the rails

`make crossings` was started once on the committed cells (2026-12-22 01:20 UTC) and ran osc and pfdcp at the
eight crossings (one bench at a time, two ngspice a bench). Its remaining benches, one at a time, would have taken
about two hours more, so it was stopped after pfdcp, and arm, startup and div ran through the same command
with three benches at once (`signoff sim signoff/crossings/lecor-crossings.toml arm startup div -j 3 --out
build/crossings2 --corner <the eight>`, 02:33 UTC on). Schematic with the array extracted.

| figure | ss_cold | ff_hot_lv | ss_rc_low | ff_rc_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| fmin (GHz, at most 3.12) | 2.6753 | 2.9982 | 2.9907 | 2.6785 | 2.8235 | 2.8325 | 2.8262 | 2.8313 |
| fmax (GHz, at least 3.28) | 3.3314 | 3.6769 | 3.6743 | 3.3442 | 3.5056 | 3.5046 | 3.5035 | 3.4955 |
| overlap (%, at least 20) | 33.3 | 28.9 | 37.6 | 35.1 | 37.0 | 28.4 | 40.6 | 31.8 |
| Kvco at the lock point (MHz/V) | 87.7 | 76.2 | 79.0 | 85.8 | 89.9 | 80.8 | 81.1 | 71.2 |
| oxide stress (V, at most 1.95; 1.89 V supplies only) | | | | | | | 1.891 | **1.960** |
| spur (dBc, at most -40) | -90.7 | -89.0 | -92.8 | -99.2 | -94.3 | -98.4 | -95.2 | -87.0 |
| c2_total (pF, 1.2-2.2) | 1.708 | 1.427 | 1.547 | 1.617 | 1.971 | 1.869 | 1.858 | 1.724 |
| startup_forward (ring start, ns) | 1 (176) | 1 (101) | 1 (115) | 1 (113) | 1 (132) | 1 (144) | 1 (92) | 1 (99) |
| div_toggle (GHz, at least 3.85) | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 |
| sampler_modes, sampler_clock_loss | 1, 7 | 1, 7 | 1, 7 | 1, 7 | 1, 7 | 1, 7 | 1, 7 | 1, 7 |
| sampler's offset (ps, planned 10) | 17.5 | 2.5 | 12.5 | 2.5 | 7.5 | 7.5 | 2.5 | 7.5 |
| arm_wrong_way (at most 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every range row holds at every crossing, and the ring now starts forward at all eight (ss_cold, ss_rc_low and
sf_cold had read 0 on the vdd rail in the crossings' first run). **Miss: oxide stress 1.960 V at fs_hot** (1.890 V
there on the vdd rail): the top varactor slice's Vgs, band 0, strong coupling, the window's top. Cause: its tap is
vref_f itself, which rises with temperature through xa2's offset (above), and the recentred tank swings more.
Listed in signoff/pending (crossing-vox-fs-hot); the fix is vref_f's drift taken out of xa2, or that slice's tap
set under vref_f with the range and Kvco re-run. The div and arm benches (no regulator in them) read as before;
the sampler's offset is still over its plan at ss_cold and ss_rc_low (signoff/pending, sampler-offset-10ps). The
second call ran 02:33-03:18 UTC.

### CI's cost with the regulator

The whole `.ci/run` of be682ae in a clean clone with an empty HOME (2026-12-22 01:38-03:02 UTC; `lscpu`: Intel(R)
Xeon(R) Processor @ 2.00GHz, 8 cores) ended rc 0: array SIGNOFF PASS, lecor SIGNOFF OPEN (45 of 46 rows, osc_push
pending; 5 of 5 faults caught), in 83.9 minutes and 397.1 CPU-minutes (23524.9 s user + 303.3 s system). It was
not alone: the crossing corners' runs (two to six ngspice) and, until about 02:00 UTC, other start-up runs
went beside it, so its wall time is long and its CPU time somewhat high (the host's 8 cores were shared by up to
21 processes). The run of e68ac8b, alone on the same host, took 48.1 minutes and 297.8 CPU-minutes. The benches'
own CPU (their cpu_s lines, minutes), e68ac8b -> be682ae:

| bench | before | now | why |
|---|---|---|---|
| model | 43.6 | 68.2 | the light start-up deck at 250 ns, the regulator in every oscillator deck, shared-host time |
| loop | 55.2 | 58.3 | the regulator in the deck |
| phases | 30.1 | 41.0 | the regulator in each of 20 decks |
| osc | 28.6 | 38.0 | the regulator in each deck |
| startup | 14.8 | 36.3 | 250 ns against 130 (the regulator's start) |
| pfdcp | 25.7 | 33.8 | the oscillator's runs with the regulator |
| ripple | 7.2 | 13.2 | three pairs of copies, the pump and the detector run |
| vreg | - | 2.7 | new |
| fault cc_rb_swapped | 16.4 | 32.1 | its start-up runs at 250 ns |
| faults vreg_inputs_swapped, vreg_snubber_r_missing | - | 5.5 | new |

Not split: how much of the rise is the shared host's. By the ratio of the two hosts seen (224.9 against 464
CPU-minutes for one commit), the run is about 193 CPU-minutes on the faster host: within the 240 allowed, over the
150 aimed at. The start-up deck (36.3 minutes, and 32.1 in its fault) is the largest new cost: a start from the
supply's ramp now waits for the regulator. The power row, met in the same run (57.62 mW at tt against 60),
carries the regulator: 0.58 mW more than e68ac8b's 57.04 with the tails at 2.2 mA.

After that run, three commits made code written twice into one piece, with the decks' text unchanged: cpbias's
phase_margin raises NoMargin where a loop gain has no margin, and the vreg bench maps it to its own no-value case
instead of repeating the checks; the start kicks are one function of the osc bench for the osc, phases and loop
benches; the ripple bench takes the vreg bench's load constant. No whole CI ran on them. `make loop` on a fresh
clone of 787b670 (2026-12-22 03:24-03:38 UTC, empty HOME, same host, nothing else running) ran to its end in 14.4
minutes and 22.3 CPU-minutes (1325.0 s user + 10.8 s system), gave the CI run's figures at tt to the printed digit
(power 57.6159 mW, model_agree 4.16 %, settle_agree 6.52 %) and drew doc/plots/lock_tt.png identical to the
committed one; the vreg bench at tt (after the margin change, ended 03:20 UTC) gave the CI run's figures too.
