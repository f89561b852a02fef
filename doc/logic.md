# Lecor logic: the rules it is to be built to

`lecor_ctrl` (SystemVerilog, `rtl/`) is not built yet; it stands in signoff/pending. This page holds the rules
that its design and its cocotb bench must follow, including those added by the second review of the plan
(doc/design_review.rst). The plan's own description (architecture, section "Logic") holds where this page is
silent.

## Frequency count (second review, case 1)
- `cnt_clk` is the divider's /8 node: 400 MHz at 3.2 GHz. Over a window of 128 reference cycles (1.28 us) it
  gives **512** counts, 6.25 MHz of oscillator frequency a count (not 1024 at 3.125 MHz). A band step of about
  37 MHz is about 6 counts, so the five-count search still resolves one band.
- Targets and thresholds follow: search target 512; lock when |count - 512| <= 1 in two consecutive windows;
  loss of lock when |count - 512| >= 4. The window stays 128 cycles, which keeps the cold-start budget.
- The model's `cnt_clk` must be the transistor divider's /8 node: the model's count at the lock point is
  compared with f_osc / 8 from the divider bench at the same corner (the div bench checks cnt = f/8 by edge
  count), so a model written to the old figure cannot pass.

## Dead or stopped ring (case 3)
- Each count window is timed on `clk_ref`. If the held-data handshake from the `cnt_clk` domain has not
  answered within 8 reference cycles after a window ends, the count is taken as 0: in LIVE the sequencer
  restarts the tails; in LOCKED (or LOCKWAIT) lock drops, out_en drops and the sequencer goes to ORDER.
- The sampler forces ord = 111 (not forward) when ck0 has stopped for about 20 ns (analog/lecor_sampler), and
  the sequencer reads ord all the time while locked, so a stopped ring drops lock by that path too.
- cocotb cases: ring dead after tail_en (restart, then order_fail after three); ring stops while LOCKED (lock
  and out_en fall within 2 windows).

## Phase lock, not only frequency (case 5)
- Lock needs, besides the count, that no detector pulse is wider than about 1 ns on any reference cycle of both
  lock windows. The PFD's wide-pulse detector (built for arm, analog/lecor_pfd) is to be brought out as a
  status to the logic (a port to add to lecor_pfd and lecor_pll) and synchronised to clk_ref; any wide pulse or
  cycle slip in LOCKED clears lock. The count stays as a coarse check.

## Every control in every state (case 6)
| state | bias_en | tail_en | cpl_strong | pre | cp_en | arm | out_en | lock |
|---|---|---|---|---|---|---|---|---|
| RESET | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| BIAS | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| LIVE | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| ORDER (and its restarts: tails off 0.5 us) | 1 | 1 (0 while restarting) | 1 | 1 | 0 | 0 | 0 | 0 |
| NORMAL | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| SEARCH | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| CLOSE, LOCKWAIT | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| LOCKED | 1 | 1 | 0 | 0 | 1 | 1 | 1 | 1 |

Every retry path (loss of lock back to ORDER, a LOCKWAIT time-out into another search) drives the row of the
state it enters, never the values left by the state it came from. cocotb asserts this row on each retry path.
