Lecor: second review of the plan
================================

Six cases came from a second reading of the plan and the specification, with no simulation behind them. Each
is entered here as it held for the plan, with what this project ran for it and where it stands. All runs named
are schematic runs; "logic" means lecor_ctrl, which is not built yet, so its cases wait for it on the pending
list with their rules written into doc/logic.md.

1. The frequency count at 3.2 GHz is 512, not 1024
----------------------------------------------------
Held. The count is taken on the divider's /8 node, 400 MHz at 3.2 GHz: 128 reference cycles (1.28 us) give
512 counts of 6.25 MHz each, not 1024 at 3.125 MHz. Logic built to 1024 would read every band as slow.

Run: the div bench counts edges of the transistor divider and checks cnt = f/8 and div = f/32 at 3.2 GHz
(figure cnt_ok_3p2 = 1 at tt, ss_hot and ff_cold). Rule: doc/logic.md, "Frequency count" (target 512, lock
within 1, loss at 4; the model's count checked against the divider's /8 node). Status: logic not built yet.

2. No bench started the bias or the ring from zero
---------------------------------------------------
Held for the plan: the oscillator bench starts from a kick and the loop from preset voltages, so neither shows
a reference stuck at zero current or a ring starting backwards.

Run: the startup bench (benches/startup.py; row startup_forward at every corner) ramps the supply through a
source resistance, runs the real lecor_bias, the ring under strong coupling and the real sampler, with no .ic
and with fixed-seed device mismatch, and fails when the ring is not in the forward mode. It showed that ss_hot
needs about 94 ns from the supply to a full forward swing (tt 36 ns, ff_cold 22 ns), so the bench runs 150 ns.
The fault cc_rb_swapped (the coupling network's Rb and Cc exchanged) makes the ring start backwards and fails
the row. Status: bench built; feeding its start time and mode into the cold-start model waits for the model
(pending).

3. A stopped ring hangs the logic and can keep lock = 1
--------------------------------------------------------
Held for the plan: the count crosses to clk_ref by a handshake that needs cnt_clk edges, the sampler had no
reset, and the loss-of-reference detector runs on the divider, which stops too.

Run: the sampler now has a clock-loss detector that forces ord = 111 (not forward) when ck0 stops; the div
bench stops the tanks and reads code 7 within 15.1 ns (tt), 17.6 ns (ss_hot), 13.7 ns (ff_cold). Rule for the
logic (count windows timed on clk_ref; no answer means a count of 0): doc/logic.md, "Dead or stopped ring".
Status: sampler part built; logic not built yet.

4. The armed detector can pump the wrong way after a phase error over 1 ns
---------------------------------------------------------------------------
Held for the natural way of cutting pulses (holding both flip-flops in reset). lecor_pfd cuts pulses by gating
its outputs only; both flip-flops keep taking edges and resetting each other.

Run: the arm bench (benches/arm.py; row arm_wrong_way) runs the detector, pump and filter with a behavioural
oscillator, arm = 1, reference steps of +3 ns and -3 ns and a ten-cycle reference pause, and counts reference
cycles in which the pump drives the wrong way. The steps alone pump the right way at every corner. After the
pause the row is met at tt and ss_hot and missed at ff_cold (30 wrong-way cycles): the flip-flop left set by
the divider during the pause takes the first returning reference edge, and the detector then reads the divider
a period ahead. Status: still open, on the pending list with that figure and a proposed fix (doc/design-notes.md,
detector point 7).

5. The lock flag stays on while the loop slips cycles
------------------------------------------------------
Held for the plan: lock judged by count alone passes an oscillator that slips a reference cycle every few
microseconds.

Rule: lock also needs no detector pulse wider than about 1 ns in both windows, from the PFD's wide-pulse
detector brought out to the logic (doc/logic.md, "Phase lock, not only frequency"). Status: not built yet
(logic; the PFD status port), listed.

6. Retries re-enter ORDER and SEARCH with weak coupling and the loop closed
---------------------------------------------------------------------------
Held for the plan: only RESET set strong coupling and the preset, so a return to ORDER or SEARCH kept the
values of the state it came from.

Rule: every control is defined in every state, and every retry path drives the row of the state it enters
(doc/logic.md, "Every control in every state"), asserted in cocotb on each retry path. Status: not built yet
(logic), listed.
