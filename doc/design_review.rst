Lecor design review
===================

The findings come from four readings: the design review of the plan (DR-1 to DR-10), a second reading of the
plan and the specification (cases 1 to 6), a review of the first loop together with the plan for the model,
corners, layout and flow (SR-1 to SR-5), and a third review of the logic, model and array as built with the plan
beyond the specification (RV-1, SR-6 to SR-10). Each finding is a failing case argued on paper, not a simulation
result. The table gives each one with its severity, the fix taken into the design (or the reason for none), the
test or run that covers it, and its status after the last whole sign-off run.

A **high** finding breaks a binding row or the part's function on some good parts. A **medium** one breaks a
budget, the verification or the CI time, but no row by itself. A **low** one costs margin only.

A status of **met** means the row or run passes in the last whole sign-off run. **open** means it is run and
printed but not met, and it is listed in signoff/pending with its figure. **not built** means the part that
answers it comes later, and it is listed in signoff/pending. A row is a row of ``signoff run
signoff/lecor.toml``. The project rows are in that file, and the drawn array's row is in ``signoff/array.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 24 22 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - DR-1
     - Counting div_clk over 256 reference cycles gives 12.5 MHz a count against a 34 MHz band step. A four-step
       search ends on one side, and cal_fail trips on about 40 % of good parts.
     - high
     - Count the divider's /8 node over 128 reference cycles. A fifth count picks the nearer of the two
       bracketing bands, and cal_fail is set only beyond band 0 or 15.
     - cocotb cases with the target at band edges and mid-band, from each corner's fitted curves.
     - met: the logic bench's band-edge and mid-band cases at tt, ss_hot and ff_cold curves, and the targets
       beyond band 0 and band 15 (cal_fail)
   * - DR-2
     - Bandwidth holds 1.5 to 4 MHz only for loop gain x0.56 to 1.55, and Kvco and Icp x R spread more over
       the corners.
     - high
     - Icp = V_mid / R_rep with R_rep of the filter's resistor unit (Icp x R within 8 %), graded varactor slices
       for Kvco 65 to 85 MHz/V at the lock point, and cp_code as the margin.
     - The pfdcp bench prints icpr_v at every corner. Model rows bw_min, bw_max and pm are judged at both
       extreme lock points the search allows.
     - met: bw 1.63 to 2.61 MHz and pm 54.8 to 62.0 degrees at both extreme lock points at every corner
       (whole run of e68ac8b); icpr_v 4.48 to 4.98 V
   * - DR-3
     - The eight varactors load vctrl at loop frequencies. A 0.5 pF C2 can't be built, and PM falls to 42 to 53
       degrees while a netlist-only model claims 62.
     - high
     - C2 is about 1.5 pF in total with the varactors. The model takes the varactors' load at the lock point
       from an oscillator run at the same corner.
     - Project row c2_total (pfdcp bench), row pm, rows model_agree and the settling run's agreement.
     - met: c2_total (1.41 to 1.83 pF), pm, model_agree (3.39 to 4.61 %) and the settling run's agreement
       (4.44 to 9.04 %) (whole run of e68ac8b)
   * - DR-4
     - 3.45 GHz x 0.95 is below 3.28 GHz at ss_hot, and extraction only adds capacitance.
     - high
     - Coarse range 2.94 to 3.50 GHz at tt, with the drift taken from the kit's corners. The range is widened
       before the array is drawn (2 % beyond the row at each end on the schematic).
     - rows osc_fmin, osc_fmax, osc_overlap at every corner and both temperature ends (osc bench).
     - met on the extracted array (whole run of e68ac8b): 3.328 GHz at ss_hot (1.5 % beyond the row), 2.999 GHz
       at ff_cold (3.9 %)
   * - DR-5
     - About 600 BSIM4 devices at 50 steps a cycle: 3 us of settling is 55 min to 3 h a corner.
     - medium
     - Measured 25.6 steps a second (about 5 h a corner), so the loop bench takes the two-run form.
     - Loop bench with a settling run and a ten-cycle transistor run at every corner. The speed is in the design
       notes.
     - met
   * - DR-6
     - Sampling the reference on div_clk at 100 MHz fires lor in steady lock. With the reference gone, DN runs
       vctrl away before lor freezes it.
     - high
     - A reference /2 toggle is sampled on div_clk's falling edge. The armed detector cuts pulses over 1 ns at
       its outputs only, and lor forces cp_en, lock and out_en low.
     - Project row arm_wrong_way (arm bench), and cocotb cases of aligned edges and a stopped reference.
     - met: arm_wrong_way 0 at every corner and at five crossings (second attempt: a held state is stale
       while its delayed state is high and its clock low); the logic bench's stopped-reference and gap cases
   * - DR-7
     - Varactor and device oxide at vdd + A - vctrl: 2.02 V at ff, 2.56 V at start-up with strong coupling.
     - high
     - Varactors AC-coupled through MIM with their gates biased through res_high_po, and pre held from reset to
       CLOSE.
     - Project row osc_vox, the largest device stress at ff_cold with strong coupling (osc bench), and the
       crossing corners' vox rows (``make crossings``).
     - met: 1.890 V at ff_cold (whole run of e68ac8b) and 1.891 V at fs_cold and ss_rc_low (crossing corners, ideal tail
       references); open: with lecor_bias's own tail currents hand-written decks reach 2.00 to 2.30 V
       (signoff/pending, osc-vox-bias)
   * - DR-8
     - Strong coupling came after the ring had chosen its mode, and a stopped ring read as forward.
     - high
     - cpl_strong = 1 from reset and a live check before ORDER. The sampler resets to a non-forward code and
       forces 111 when ck0 stops.
     - Project rows startup_forward (startup bench, no .ic, mismatch), sampler_modes and sampler_clock_loss,
       the fault cc_rb_swapped, and cocotb cases with a dead ring and wrong modes.
     - met: transistor rows and the fault; the logic bench's dead-ring, wrong-mode and three-restart cases; the
       sampler's clock-loss detector mended for the slow and skewed crossings
   * - DR-9
     - The cold-start budget left out two lock windows and up to three restarts, giving 31 us against 30.
     - medium
     - A count of 512 with a fifth count and live and order checks takes about 17 us, and 21 us with restarts.
     - Row coldstart (model with the logic) and a cocotb case with three restarts.
     - met: coldstart 14.975 us at every corner; 23.175 us in the logic bench's case with three restarts
   * - DR-10
     - The kit's flip-flops toggle at 1.0 to 1.2 GHz at ss_hot, and the spacing split left out Cc and Rb
       mismatch.
     - medium
     - Static stages as transistor-level flops sized for 1.3 GHz at ss_hot, and a split of 1 / 1 / 0.5 degrees.
     - Project row div_toggle (div bench) and row spacing (phases bench, 20 mismatch samples).
     - met: div_toggle 4.6 GHz; spacing 3.67 degrees worst of 20 samples (whole run of e68ac8b; the first attempt read
       7.88)
   * - case 1
     - The frequency count at 3.2 GHz is 512, not 1024, so logic built to 1024 reads every band as slow.
     - high
     - Target 512, lock within 1 and loss at 4 (see the logic reference). The model's cnt is f/8.
     - The div bench's cnt_ok_3p2 (the transistor /8 node), against which the model bench checks its cnt.
     - met: the logic counts 512 over 128 reference cycles and 1024 over the fifth window
   * - case 2
     - No bench started the bias or the ring from zero.
     - medium
     - A start-up bench from a supply ramp with the real bias, no .ic and mismatch.
     - Project row startup_forward at every corner. Its start time feeds the cold-start model.
     - met: the model bench runs the start-up deck (input stages as the load) and feeds its bias and ring
       start times and mode to the cold start
   * - case 3
     - A stopped ring hangs the count handshake and can keep lock = 1.
     - high
     - Windows are timed on clk_ref and a missing answer is a count of 0. The sampler forces 111 without ck0.
     - Project row sampler_clock_loss (div bench) and cocotb cases of a dead and a stopped ring.
     - met: the logic bench's dead-ring and stopped-ring cases; the sampler's clock-loss detector (a bucket
       pump fed by four-stage input chains) reads 111 at every corner and crossing run ("Lecor at the crossing
       corners")
   * - case 4
     - The armed detector pumps the wrong way after a phase error over 1 ns.
     - high
     - The cut gates the outputs only, and both flip-flops keep taking edges.
     - project row arm_wrong_way (arm bench: +3 ns, -3 ns steps and a ten-cycle pause).
     - met at every corner and five crossings (second attempt)
   * - case 5
     - Lock by count alone passes a loop that slips a cycle every few microseconds.
     - medium
     - Lock also needs no detector pulse over about 1 ns in both windows (the PFD's wide output).
     - cocotb lock cases, and the wide threshold in the arm bench.
     - met: lecor_pfd's wide output (arm bench: threshold 0.69 to 1.42 ns over the corners); the logic
       bench's slip case clears lock with the count right
   * - case 6
     - Retries re-enter ORDER and SEARCH with the controls of the state they came from.
     - medium
     - Every control is defined in every state and on every retry path (see the logic reference).
     - cocotb asserts the state's row on each retry path.
     - met: the row is asserted on entry to every state in every case of the logic bench
   * - SR-1
     - The first loop's benches add up to 320 to 450 CPU-minutes, and the next stage adds the model, 20 phase
       samples, outen and a fault. That is over CI's limit on two cores.
     - medium
     - Oscillator-only runs load the tanks with the buffer's input stage alone (lecor_obin, used inside
       lecor_obuf). Full buffers stay in phases, outen and the loop's transistor run.
     - Every bench prints cpu_s and time_points, and the whole CI's CPU-minutes are in the design notes.
     - met: the whole CI run's CPU-minutes are in the design notes, "Cost of the benches and of CI"
   * - SR-2
     - The fifth count can pick the wrong neighbour, so the lock lands where Kvco is about 35 MHz/V, with a
       bandwidth of 1.24 to 1.35 MHz, or out of the band's reach.
     - high
     - The search preset sits at the centre of the Kvco plateau (a tap of the pump's preset arms), the fifth
       count runs over 256 reference cycles, and bw and pm are judged at both extreme lock points.
     - The model bench prints bw_mhz and pm_deg at both extreme lock points at every corner, and cocotb runs
       band-edge cases.
     - met: bw 1.63 to 2.61 MHz at both extreme lock points at every corner (whole run of e68ac8b); band-edge cases
       met
   * - SR-3
     - Dividing the gap by the step, a model with half the loop gain scored under 20 %.
     - medium
     - agree_pct divides by the transistors' own correction over the run, and the settling run's agreement is a
       project row at 20 %.
     - Row model_agree (loop bench), the project row on the settling run, and the model fault in the filter or
       pump.
     - met: model_agree and the settling run's agreement at every corner; the fault lf_r_half (the filter's R
       from 4 units) fails the project row pfdcp_pm (the linear loop's phase margin from the pfdcp bench's
       block runs, bench looplin), and failed pm in the runs before that row
   * - SR-4
     - The coupling lead's +-10 degrees left no room for layout.
     - medium
     - 45 +- 15 degrees, judged on the extracted array with the coupling pair's gate load, with Cc and Rb at
       the receiving stage.
     - the array configuration's row lead (benches/lead.sp, extracted array, every corner).
     - met: 37.2 to 53.1 degrees over the eight paths and three corners (whole run of e68ac8b)
   * - SR-5
     - A single missing reference edge reads 516 counts, drops lock and forces a full search.
     - medium
     - lecor_lor flags every missing edge and a window holding the flag is void. The loop relocks in LOCKWAIT
       with frozen codes.
     - cocotb gaps of 1, 7, 8 and 200 reference cycles at a window's first, middle and last cycle.
     - met: the twelve gap cases (a single missing edge keeps lock; 8 and more go through LOR and relock
       without a search)
   * - RV-1
     - The pump's two replica-bias loops ring: with UP and DN on, its output-current noise peaks +31 dB over its
       floor at 32 MHz at tt (code 01), +36 dB at 45 MHz at ff_cold, +30 dB at 21 MHz at ss_hot (code 00), a
       pole pair one step from oscillating, whose tones 20 to 46 MHz from the carrier the spur row cannot see.
     - high
     - Loop 2 (OTA2 holding y, the replica pair's drain, at V_mid) had two slow poles, ng and the
       high-impedance y, and crossed unity at 20 to 47 MHz with no phase left. A 15 k resistor in series with
       a 4 pF MIM from y to vss puts a zero at 2.6 MHz, so the loop crosses on the ng pole alone; the replica
       pair doubled (8 fingers) halves its noise in the output. Loop 1 already had 75 degrees or more.
     - Project rows cp_bias_pm_deg (each loop's phase margin from its loop gain, a probe inside the loop) and
       cp_noise_peak_db (the output noise's peak over its floor), every corner and cp_code (cpbias bench).
     - met (whole runs of a9229e2 and e68ac8b): least margin 60.5 to 64.4 degrees over both loops and four codes (before:
       -4.2 to -1.7, oscillating at cp_code 00), noise peak 0.33 to 0.60 dB over the floor (before: 30.1 to
       35.2 dB); jitter estimate and loop rows re-run in that run
   * - SR-6
     - The varactor taps are fractions of their rail (-40 MHz/V): on a rail with 26 dB of rejection the
       oscillator still pushes 1.44 MHz/V from vdd (1.3 ps against its 0.5 ps share).
     - medium
     - The taps from a heavily filtered reference (at least 46 dB at 1 MHz, never bypassed); the coils' rail at
       least 28 dB.
     - Project row osc_push_mhz_v (at most 0.55, from vdd, regulators in the deck, every corner).
     - fix built, row missed (whole run of be682ae): the taps on vref_f, the coils' centre taps, vb and vbb on
       vddo (one lecor_vreg); rejection at 1 MHz with the oscillator's load 35.2 / 32.5 / 34.8 dB (vddo) and 51.5 / 49.6 / 49.9 dB (vref_f) at tt / ss_hot / ff_cold (rows vreg_psrr_vddo and
       vreg_psrr_vref, met); osc_push 2.80 / 0.96 / 4.54 MHz/V, missed: the rails give 0.3 to 0.6 MHz/V of it, the rest
       is the direct path around the regulator (lecor_obin's loads and lecor_bias's references on vdd; design
       notes, signoff/pending)
   * - SR-7
     - The output moves by d_out - H d_fb, and at 1 MHz the loop's H has turned in phase, so equal buffers on vdd
       (-115 ps/V) still leave 1.6 to 2.0 ps against a 0.2 ps share.
     - medium
     - The buffers' CMOS stages on a regulated rail (at least 22 dB), lecor_obin on vdd.
     - Project row buf_push_ps_v (at most 11); spacing and min_pulse re-run.
     - not built: the regulated rails come later (signoff/pending, supply-rails)
   * - SR-8
     - The /32 delay (0.7 to 0.9 ns) is over twice ck0's period and spreads with process and temperature, so a
       single ck0 flop retiming it meets its aperture somewhere between the corners and the feedback edge jumps
       a period.
     - high
     - Retime in stages (the /4 or /2 node, then ck0), or no retiming and at least 37 dB on the divider's rail.
     - A div-bench row: every retiming flop's setup and hold margin at least 25 % of its period at every corner
       and both temperature ends.
     - not built: the divider's regulated rail comes later (signoff/pending, supply-rails)
   * - SR-9
     - With the taps on the regulated rail, a bypass mode at ff_cold lifts the top tap to about 1.68 V, and the
       varactor gate reaches 2.0 to 2.2 V against 1.95 V.
     - high
     - The taps and vb come from references that bypass never touches.
     - osc_vox judged in bypass at ff_cold, strong coupling, band 0.
     - half built: the varactor taps come from vref_f, a reference that a bypass of the pass device would not
       touch; vb follows vddo (0.76 of it), so in a bypass it would rise with the rail; the bypass mode itself is
       not built (signoff/pending, supply-rails)
   * - SR-10
     - Sensitivities taken on each block's own rail miss the paths around the regulators (bias mirrors,
       lecor_obin, the pump's V_mid), and a transient with the ripple through the loop costs about 100
       CPU-minutes per simulated microsecond.
     - medium
     - Per rail, S_rail x PSRR(1 MHz) from an AC run, plus S_direct from two copies on vdd +-10 mV with the rails
       held; the method checked once against open-loop transients at 10 MHz.
     - The ripple bench in that form; the transient check recorded in the design notes.
     - built for the oscillator (whole run of be682ae): S_vddo, S_vref and S_direct from static copies, the
       regulator's rejection from an AC run with the oscillator's load, and the pump's path, each on its own
       line; checked by hand at tt against open-loop transients at 1 and 10 MHz (design notes: the bound holds
       at 1 MHz, 1.73 against 2.87 MHz/V, and fails at 10 MHz, where the varactor gates see vddo through their
       coupling); the divider's half of that check and the divider's and buffers' rails not yet
       (signoff/pending, supply-rails)
   * - RV-2
     - The oscillator is pushed round its regulator: osc_push 2.80 / 0.96 / 4.54 MHz/V against 0.55, most of it
       from lecor_obin's load resistors on vdd and lecor_bias's references.
     - high
     - lecor_obin's input pair cascoded (gate on its bias stack); lecor_bias's core and outputs cascoded; the
       tanks' tail gates on their mirror diodes and the band switches' gates driven from vddo.
     - Project rows osc_push_obin, osc_push_tails, osc_push_other (at most 0.1 MHz/V) and osc_push (ripple bench,
       S_direct in three parts).
     - met at tt / ss_hot / ff_cold (ripple bench by signoff sim, 2026-12-22 16:58-17:05 UTC, schematic): lecor_obin's
       part 0.094 / 0.005 / 0.090, the tails' 0.024 / 0.016 / 0.033, the other pins' 0.004 / 0.006 / 0.005 MHz/V,
       osc_push 0.204 / 0.101 / 0.218; not yet run at the crossings (signoff/pending, crossings-rails-run)
   * - SR-13
     - With S_vddo taken at 1 MHz the rails give 0.41 to 0.77 MHz/V against a 0.25 share; the 28 and 46 dB rows
       came from the first plan's sensitivities.
     - medium
     - S_vddo at 1 MHz from a step on vddo in held copies (within 0.3 % of a 1 MHz sine at tt); the rejection
       rows raised to 44 and 57 dB; lecor_vreg's error amplifiers cascoded and vdd fed forward onto its pass gate.
     - Project rows osc_push_rails (at most 0.25), vreg_psrr_vddo (at least 44), vreg_psrr_vref (at least 57).
     - met at tt / ss_hot / ff_cold (ripple bench, 2026-12-22 16:58-17:05 UTC, schematic): rails 0.083 / 0.074 /
       0.090 MHz/V, vddo 48.42 / 49.91 / 46.27 dB, vref_f 67.7 / 69.13 / 62.99 dB; the crossings not yet run; the
       reference still delta-Vgs (signoff/pending, vreg-bandgap)
   * - RV-4
     - ss, 1.71 V, -40 °C: low bias current and stage 1's thresholds gave a 0 % runt.
     - high
     - Two self-biased stages, stage 1 smaller.
     - min_pulse at both temperature ends; outen at crossings.
     - met (whole run of 839b2fa)
   * - RV-8
     - At ss, -40 C, 1.71 V the pump's replica amplifiers' tails sit in triode (Vds 0.126 V against Vdsat 0.170 V).
     - low
     - Tails 24/2 cut at 3/4 from a 32/2 diode, input pairs 8/0.5.
     - An op survey over every corner, crossing, temperature end and cp_code; cpbias at tt, ss_hot, ff_cold,
       ss_cold and sf_cold.
     - met by those runs (not yet a whole run): tail margin at least 0.107 V, cp_bias_pm 60.2 to 63.5 degrees,
       cp_noise_peak at most 2.83 dB
