# Lecor logic: reference

`lecor_ctrl` (rtl/, synthesisable SystemVerilog) starts the bias, the regulator and the ring, picks the band,
closes the loop, judges lock and watches the reference. It runs on three asynchronous clocks (clk_ref, div_clk
and cnt_clk) and has a register bus on the reference clock. Every control it drives has a defined value in every
state and on every retry path, and no output is unknown after reset.

## Ports of `lecor_ctrl`

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference, 100 MHz (the detector's ref) |
| rst_n | in | 1 | reset, low active, asserted asynchronously and released synchronously in each domain |
| div_clk | in | 1 | divider /32 output, 100 MHz at lock (its rising edge is the detector's edge) |
| cnt_clk | in | 1 | divider /8 node (400 MHz at 3.2 GHz, up to 440 MHz at the top of the range) |
| ord | in | 3 | sampler code, asynchronous (000 in the forward 45-degree mode, 111 about 20 ns after ck0 stops) |
| wide | in | 1 | lecor_pfd: high for the reference cycle after one with an UP or DN pulse over about 1 ns |
| reg_addr, reg_wdata, reg_we, reg_re | in | 4, 8, 1, 1 | register bus on clk_ref |
| reg_rdata | out | 8 | registered, valid one cycle after reg_re and held until the next read |
| bias_en, tail_en, cpl_strong | out | 1 each | bias and regulator enable, ring tails, strong coupling |
| band | out | 4 | capacitor band (the search's trial or pick, or BAND in manual mode) |
| cp_en, pre, cp_code | out | 1, 1, 2 | pump enable, vctrl preset, pump current code (= CP) |
| arm, out_en, lock | out | 1 each | detector arm, output enable, lock (out_en and lock are clk_ref flops gated by lor) |
| cal_fail, order_fail | out | 1 each | sticky failures |
| lor | out | 1 | reference lost (lecor_lor's flop, div_clk domain) |

The sequencer state is `state[3:0]` at the top level of `lecor_ctrl`, also in STATUS[7:4].

## States and their controls
Each control is a flop loaded from the row of the state being entered, on the same edge as the state itself.
Every retry path (loss of lock back to ORDER, a LOCKWAIT time-out into another search, LOR back to LOCKWAIT, a
restart) drives the row of the state it enters, never a value left by the state it came from. The logic bench
asserts the row on each path.

| state | code | bias_en | tail_en | cpl_strong | pre | cp_en | arm | out_en | lock |
|---|---|---|---|---|---|---|---|---|---|
| RESET | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| BIAS | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| LIVE | 2 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| ORDER | 3 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| RESTART (tails off) | 4 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| NORMAL | 5 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| SEARCH | 6 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| CLOSE | 7 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| LOCKWAIT | 8 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| LOCKED | 9 | 1 | 1 | 0 | 0 | 1 | 1 | 1 | 1 |
| LOR (reference lost) | 10 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| FAIL | 11 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |

Three overrides act on top of the row:

- CTRL.out_off forces out_en = 0.
- CTRL.cpl_ovr forces cpl_strong = CTRL.cpl_val.
- lor = 1 forces cp_en = 0, lock = 0 and out_en = 0 at once through a gate from lecor_lor's flop, so it acts
  with clk_ref stopped.

band and cp_code are frozen while lor = 1 (as seen on clk_ref) and in LOR. cal_fail and order_fail are sticky
until rst_n or the start of the next run (RESET to BIAS after a restart, or CTRL.en set again). band resets to
8 (the search's first trial) and cp_code to CP's reset value 01.

## Sequence and timing
The parameters of `lecor_ctrl` are counted in reference cycles of 10 ns.

| parameter | default | time | use |
|---|---|---|---|
| T_BIAS | 32 | 0.32 us | BIAS |
| T_WIN | 128 | 1.28 us | count window (target 512) |
| T_WIN5 | 256 | 2.56 us | fifth search count (target 1024) |
| T_ANS | 8 | 0.08 us | wait for the count after a window, then the decision |
| T_ORD_WAIT | 16 | 0.16 us | ORDER: settle before reading ord |
| T_ORD_WIN | 64 | 0.64 us | ORDER: time to see ord = 000 |
| N_ORD_OK | 8 | 0.08 us | ORDER: consecutive ord = 000 cycles |
| T_RESTART | 50 | 0.5 us | RESTART: tails off |
| T_NORMAL | 32 | 0.32 us | NORMAL: settle at normal coupling |
| T_STEP | 8 | 0.08 us | SEARCH: settle after each trial code |
| T_LOCKWAIT | 1000 | 10 us | LOCKWAIT time-out |
| N_RESTARTS | 3 | | restarts before FAIL (order_fail) |

| state | leaves when | to |
|---|---|---|
| RESET | CTRL.en = 1 (rst_n released) | BIAS |
| BIAS | T_BIAS cycles | LIVE |
| LIVE | one window: count >= 256 / count < 256 or no answer | ORDER / failure |
| ORDER | after T_ORD_WAIT, ord = 000 on N_ORD_OK consecutive cycles within T_ORD_WIN / not | NORMAL / failure |
| failure | RESTARTS < 3: RESTARTS + 1 / RESTARTS = 3 (the fourth failure) | RESTART / FAIL, order_fail = 1 |
| RESTART | T_RESTART cycles | BIAS |
| NORMAL | T_NORMAL cycles (manual mode: band = BAND) | SEARCH (manual: CLOSE) |
| SEARCH | pick made / pick beyond an end band | CLOSE / FAIL, cal_fail = 1 |
| CLOSE | 1 cycle | LOCKWAIT |
| LOCKWAIT | two consecutive good windows | LOCKED |
| LOCKWAIT | no answer (count 0) | ORDER |
| LOCKWAIT | T_LOCKWAIT cycles: first time-out / second (no lock between) | SEARCH (manual: CLOSE) / FAIL, cal_fail = 1 |
| LOCKED | loss of lock | ORDER |
| CLOSE, LOCKWAIT, LOCKED | lor = 1 | LOR |
| LOR | lor = 0 | LOCKWAIT (frozen codes, fresh windows, no search) |
| FAIL | restart or CTRL.en = 0 | RESET |
| any | CTRL.en = 0, or a restart written | RESET |

A failure is a LIVE count below 256 (or no answer) or an ORDER time-out. RESTARTS counts the failures that
restarted the ring since the run started (rst_n, or RESET to BIAS). A lock does not clear it.

The durations below are counted from the RTL, not simulated. A window takes one cycle to start, T_WIN cycles,
and T_ANS + 1 cycles to its decision, which is 138 cycles back to back (1.38 us) and 266 for the fifth count.
A search step takes T_STEP + 137 = 145 cycles.

| phase | cycles | us |
|---|---|---|
| RESET to BIAS, BIAS | 1 + 32 | 0.33 |
| LIVE (one window) | 138 | 1.38 |
| ORDER (ord forward at once / time-out) | 25 / 80 | 0.25 / 0.80 |
| NORMAL | 32 | 0.32 |
| SEARCH (four steps and the fifth count) | 4 x 145 + 8 + 265 | 8.53 |
| CLOSE, then two good windows | 1 + 2 x 138 | 2.77 |
| cold start, no restart, the loop settled by the first window | 1358 | 13.6 |
| each restart after LIVE / after an ORDER time-out (RESTART, BIAS, LIVE again) | 50 + 32 + 138 / + 80 | 2.2 / 3.0 |
| from LOCKWAIT's entry: a time-out, a second search, CLOSE, a settling window and two good ones | 1000 + 853 + 1 + 3 x 138 | 22.7 (33.5 from rst_n) |

### Timing per corner (model with the RTL)
The model bench runs the cold start at each corner, with the RTL in Icarus around model/plant.py built from
that corner's fit (whole sign-off run of commit be682ae, block runs on the schematic with the array extracted).
The ring start is the start-up bench's in the same run (the supply ramped with everything enabled), which the
regulator's own start sets. Times are from rst_n's release, in us.

| corner | ring start after the supply (start-up bench, ns) | band picked | BIAS | LIVE | ORDER | NORMAL | SEARCH | CLOSE | LOCKWAIT | LOCKED (coldstart_us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 110 | 5 | 0.025 | 0.345 | 1.725 | 1.975 | 2.295 | 10.825 | 10.835 | 14.975 |
| ss_hot | 175 | 2 | 0.025 | 0.345 | 1.725 | 1.975 | 2.295 | 10.825 | 10.835 | 14.975 |
| ff_cold | 67 | 9 | 0.025 | 0.345 | 1.725 | 1.975 | 2.295 | 10.825 | 10.835 | 14.975 |

The corners differ in the band picked but not in time, because the ring runs well inside BIAS and lock comes at
the end of LOCKWAIT's third window at each (the first while the loop settles, then two good ones). With three
restarts after ORDER time-outs the cold start is 23.975 us (counted above). The specification's limit is 30 us,
which a LOCKWAIT time-out passes.

## Frequency count
cnt_clk is the divider's /8 node, 400 MHz at 3.2 GHz. A window of 128 reference cycles (1.28 us) gives **512**
counts, 6.25 MHz of oscillator frequency a count. The fifth search count over 256 cycles gives 1024, 3.125 MHz a
count. A band step of about 37 MHz is about 6 counts in a 128-cycle window. The count saturates at 2047.

The counter (lecor_count) keeps every flop within one or two gates of its inputs, so that it counts at 488 MHz
at the slow corner. Its two low bits step on every cnt_clk edge of a window, and the nine high bits (three
lecor_slice of three bits) load an increment that is prepared a cycle or two ahead from registered group carries.
This holds because counting runs without a break from a window's start.

Each window is timed on clk_ref, and the count crosses back by a held-data handshake. A window whose count has
not come back T_ANS = 8 reference cycles after its end is a count of 0 (a dead or stopped ring), which is a
failure in LIVE and loss of lock in LOCKWAIT and LOCKED. The counter side is then reset (see Crossings), so it
recovers when cnt_clk starts again. A window the counter did not see from its start gets no answer.

A ring dead after tail_en gives no count, so the sequencer makes three restarts and then goes to FAIL with
order_fail. A ring that stops while LOCKED drops lock and out_en within two windows by the count, and sooner by
ord. The sampler forces 111 about 20 ns after ck0 stops, and 8 consecutive cycles after the 2-flop synchroniser
take about 0.12 us.

A window is decided T_ANS cycles after its end, which covers the missing-edge flag's crossing latency. In CLOSE,
LOCKWAIT and LOCKED a window during which lecor_lor flagged a missing reference edge (or lor was high) is void,
so it is discarded and counted again. In SEARCH the divider is not at the reference's frequency, so only lor
acts there.

The model's cnt_clk is also the divider's /8 node. The model's count at the lock point is held against
f_osc / 8 from the divider bench at the same corner.

## Search
The bands' frequencies fall as the code rises, so band 0 is the fastest. vctrl is held at the preset (pre = 1)
throughout the search.

1. Four binary steps are taken, MSB first. Each sets the trial code, waits T_STEP = 8 cycles and counts over 128
   cycles. A count above 512 (too fast) keeps the bit. The result c is the last code found too fast (0 when
   none), and band c + 1 is too slow.
2. The fifth count, over 256 cycles, is on the bracketing band not counted in the fourth step. That is c + 1
   when the fourth step kept its bit, else c. When the steps end on band 0 (nothing kept) or band 15
   (everything kept) the fifth count is on that end band.
3. The pick is the nearer of the two, |2 c4 - 1024| (fourth step) against |c5 - 1024| (fifth). A tie takes the
   lower code.

cal_fail is set (to FAIL) when the pick is band 0 and its 256-cycle count (c5, or 2 c4) is below 1024 - 24, or
band 15 and above 1024 + 24, which means the target lies beyond an end band by more than about 75 MHz. cal_fail
never enables the outputs. The trial code is held while lor = 1, and once lor clears the search starts again
from its first step.

## Lock
LOCKWAIT runs windows back to back. Two consecutive windows (void windows are skipped) with |count - 512| <= 1
and no wide cycle in either lead to LOCKED. Lock needs the phase too, because a detector pulse wider than about
1 ns on any reference cycle of either window keeps the loop out of LOCKED. The count is only the coarse check.

Windows go on in LOCKED. Any of the following is a loss of lock, which sets lock = 0 and out_en = 0 in the same
cycle and goes to ORDER:

- a window with |count - 512| >= 4,
- wide on 4 consecutive cycles (a slip),
- ord not 000 on 8 consecutive cycles,
- a missing count (count 0).

A stopped ring drops lock by the count and by ord, which the sampler forces to 111.

## lecor_lor (div_clk domain)
A reference /2 toggle (clk_ref domain) is sampled on div_clk's falling edge through two flops. A sample equal to
the one before is a missing reference edge. A missing edge raises a flag held for 8 div cycles and synchronised
into clk_ref, where it voids the window in CLOSE, LOCKWAIT and LOCKED.

No change for 8 consecutive div cycles sets lor = 1, so a gap of 7 reference edges is a void window and a gap
of 8 is lor. lor returns to 0 after 64 div cycles with a reference edge and no 8-cycle gap among them. Single
missing samples do not restart the 64, so lor clears while the divider runs off the reference's frequency (a
search trial band, or LOR with the pump off).

lor = 1 forces cp_en, lock and out_en low at once, also with clk_ref stopped, and freezes band and cp_code.
out_en reaches each buffer through its retimed enable. lor in CLOSE, LOCKWAIT or LOCKED leads to LOR. When lor
clears, the sequencer returns to LOCKWAIT with the frozen codes and fresh windows, with no new search.

## Modes

| mode | set by | effect |
|---|---|---|
| automatic | CTRL.manual = 0 | the search picks the band |
| manual band | CTRL.manual = 1 | no search: band = BAND (follows BAND except while frozen) |
| hold | CTRL.hold = 1 | the loop stays closed in LOCKWAIT and LOCKED. Loss of lock goes to LOCKWAIT (lock and out_en fall), the LOCKWAIT time-out and a missing count do nothing, and band and cp_code stay frozen |
| outputs off | CTRL.out_off = 1 | out_en = 0 in every state |
| restart | write CTRL with restart = 1 and en = 1 | back to RESET and run again, with the flags and RESTARTS cleared |
| coupling override | CTRL.cpl_ovr = 1 | cpl_strong = CTRL.cpl_val in every state |
| disabled | CTRL.en = 0 | held in RESET |

## Registers

The registers are on clk_ref. A write takes effect on the rising edge with reg_we, and reg_rdata is valid one
cycle after reg_re and held.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0x0 | CTRL | [0] en, [1] restart (write 1, reads 0), [2] manual, [3] hold, [4] out_off, [5] cpl_ovr, [6] cpl_val, [7] 0 | 0x01 | rw |
| 0x1 | BAND | [3:0] manual band code | 0x08 | rw |
| 0x2 | CP | [1:0] cp_code (00 240 uA, 01 300, 10 375, 11 465) | 0x01 | rw |
| 0x3 | STATUS | [0] lock, [1] cal_fail, [2] order_fail, [3] lor, [7:4] state | 0x00 | ro |
| 0x4 | FOUND | [3:0] band at the last entry into CLOSE (search pick or BAND) | 0x00 | ro |
| 0x5 | COUNT_LO | last decided window's count [7:0] | 0x00 | ro |
| 0x6 | COUNT_HI | [2:0] last decided window's count [10:8] | 0x00 | ro |
| 0x7 | RESTARTS | [1:0] ring restarts | 0x00 | ro |

A write to CTRL sets all of its fields, so writing restart alone (0x02) clears en and holds the logic in RESET.
FOUND is loaded on entering CLOSE only: it reads 0 until the loop first closes and keeps its value when BAND is
written later in manual mode. Writes to ro addresses are ignored. Unused addresses (0x8 to 0xF) and unused bits
read 0.

## Crossings

| signal | from | to | how |
|---|---|---|---|
| rst_n | pin | each domain | reset synchroniser, asserted asynchronously and released after two edges of the domain's clock |
| ord[2:0] | sampler | clk_ref | 2-flop synchroniser per bit, acted on only after 8 consecutive equal cycles |
| wide | lecor_pfd | clk_ref | 2-flop synchroniser |
| window (start/stop level) | clk_ref | cnt_clk | 2-flop synchroniser, a new window starting only after the last answer has returned |
| count[10:0] + ack | cnt_clk | clk_ref | held-data handshake, the count held from the edge ack falls until the edge after the next window's start, ack through a 2-flop synchroniser |
| counter reset | clk_ref | cnt_clk | after a window with no answer, asserted asynchronously and released on cnt_clk |
| reference /2 toggle | clk_ref | div_clk | two flops on div_clk's falling edge |
| missing-edge flag | div_clk | clk_ref | level held 8 div cycles, 2-flop synchroniser |
| lor | div_clk | clk_ref | 2-flop synchroniser (sequencer, STATUS), used directly only in the output gates |

rst_n clears the reference domain at once and releases it two clk_ref edges after it rises. The div_clk and
cnt_clk domains take the reference domain's reset as theirs (asserted with it, released two of their own edges
later), so every flop is known from the first clk_ref edge of a reset, even with the divider's clocks stopped.
The register bus takes writes from the third clk_ref edge after rst_n rises. The held count is stable for at
least one clk_ref cycle before it is taken (ack through two flops), so a timing constraint of one clk_ref
period covers it.

## Clocks and constraints
The logic's timing constraints (flow/lecor_ctrl.sdc) are those a chip team's flow needs for this block.

| clock | period | why |
|---|---|---|
| clk_ref | 10 ns | the 100 MHz reference; the register bus is timed on it |
| div_clk | 8 ns | f_osc / 32 reaches 120 MHz at the divider's tested 3.85 GHz during the search |
| cnt_clk | 2.05 ns | f_osc / 8 reaches 481 MHz at 3.85 GHz |

The three clocks are asynchronous to each other, and every crossing goes through a synchroniser or the held-data
handshake (Crossings). The clocks are propagated and derated by 5 % (early 0.95, late 1.05), and their uncertainty
is 0.05 ns, which stands for their jitter alone. The register bus has 4 ns of input and output delay on clk_ref.
ord, wide and rst_n have 5 ns, which only bounds the wire before their synchronisers. The controls to the analog
part have half a reference cycle (5 ns) for their wires, and lor, cp_en, out_en and lock also 4 ns from div_clk's
falling edge, where lecor_lor launches lor. lecor_sync, lecor_rstsync and lecor_slice must keep their hierarchy, so
that synthesis merges nothing across a synchroniser.

## Checks

| check | command (from the project's root) | result |
|---|---|---|
| reset | `iverilog -g2012 -o reset_tb.vvp tb/reset_tb.sv rtl/*.sv && vvp -n reset_tb.vvp` | `reset_x = 0` |
| lint | `verilator --lint-only -Wall --top-module lecor_ctrl rtl/*.sv` | no warnings |
| synthesis | `yosys -p "read_slang rtl/*.sv --top lecor_ctrl; synth -top lecor_ctrl"` | no latches, 1221 generic cells, 217 of them flops |
| flow | `make flow` (the kit's stock OpenROAD flow on sky130hd, flow/) | 1847 cells routed with no violation, worst setup slack 0.030 ns and hold slack 0.055 ns over the slow and fast corners |

The reset test samples all 25 output bits every nanosecond, for 100 ns in reset and 400 ns after release with
div_clk and cnt_clk stopped, then the same with them running (with register reads after release). It fails
without printing when samples are missing, a sample in reset is off the RESET row, or the sequencer does not
leave RESET.
