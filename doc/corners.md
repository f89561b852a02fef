# Lecor at the crossing corners

Lecor must work from 1.71 to 1.89 V and from -40 to 125 °C on every process corner of the kit. The sign-off
configuration runs three corners (tt, ss_hot, ff_cold), and the crossings below pair the other ends of that
range. They were run once, outside CI, on each block's shortest bench. Every figure here is from the schematic
(the array was not yet drawn) and from one `signoff sim` run of the named bench at the named corner. The only
exception is the sampler's inner nodes, which come from scratch copies of two bench decks.

## Corners

| corner | process | vdd | temp | res, cap | crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high | slow and cold |
| ff_hot_lv | ff | 1.71 V | 125 °C | low | fast and hot at low supply |
| ss_rc_low | ss | 1.8 V | 27 °C | low | passives against transistors |
| ff_rc_high | ff | 1.8 V | 27 °C | high | passives against transistors |
| sf_cold | sf | 1.71 V | -40 °C | typical | skewed process (slow nfet, fast pfet) |
| sf_hot | sf | 1.71 V | 125 °C | typical | skewed process |
| fs_cold | fs | 1.89 V | -40 °C | typical | skewed process (fast nfet, slow pfet) |
| fs_hot | fs | 1.89 V | 125 °C | typical | skewed process |

The slow and fast crossings carry the passives of their process, as ss_hot and ff_cold do. The corners, benches
and rows are in signoff/crossings/lecor-crossings.toml, outside the folder that CI runs. Its rows hold the
specification's limits and the project's own on the same figures as signoff/lecor.toml, and carry no `at`
because each crossing sits at one temperature. Its cell lists must be kept equal to those of
signoff/lecor.toml.

A few more runs moved a crossing's supply or temperature with `--at` where a worse case was suspected: sf at
27 °C (the case first seen), fs_cold at 1.71 V, sf_cold at 1.89 V, and the oscillator at 1.89 V and -40 °C
for ss_cold, ss_rc_low and ff_rc_high (oxide stress grows with supply and falls with temperature).

## Commands

The runs were made on 2026-12-20 from 14:22 to 16:21 UTC, at commit 31bdfd6 with that afternoon's uncommitted
cells and benches of the work tree (lecor_obin split out of lecor_obuf, the faster osc and startup benches). At
most two ngspice runs went at once, because div and osc start two themselves.

    signoff sim signoff/crossings/lecor-crossings.toml BENCH --corner CORNER [--at vdd=V --at temp=T] --out DIR

| bench | CPU a corner (bench and ngspice, from `time`) |
|---|---|
| arm | 130 to 170 s |
| startup | 205 to 290 s |
| pfdcp | 170 to 205 s |
| div | 175 to 240 s |
| osc | 150 to 205 s |

The 47 runs took 9,130 s (152 CPU-minutes) in all, and 5 scratch decks of the sampler (below) a further 300 s.
One call, not yet run whole, runs the five benches at the eight corners one at a time (about 125 CPU-minutes,
without the `--at` runs):

    signoff sim signoff/crossings/lecor-crossings.toml arm startup pfdcp div osc -j 1 --out build/crossings \
        --corner ss_cold,ff_hot_lv,ss_rc_low,ff_rc_high,sf_cold,sf_hot,fs_cold,fs_hot

A repeat of arm at ss_rc_low and fs_hot in that form (`--corner ss_rc_low,fs_hot -j 1`, 272 s) gave the
same figures.

## Results by row

Each entry is **met**, **missed** or **no value**. No value means the bench failed before or after it printed
the row's figure, so signoff took no figure, and the printed value is then given in brackets.

| row | limit | ss_cold | ff_hot_lv | ss_rc_low | ff_rc_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| osc_fmin (GHz) | ≤ 3.12 | 2.7478 | 3.0984 | 3.0876 | 2.7487 | 2.9074 | 2.9149 | 2.9085 | 2.9142 |
| osc_fmax (GHz) | ≥ 3.28 | 3.3134 | 3.6999 | 3.6918 | 3.3235 | 3.5045 | 3.5031 | 3.4959 | 3.4885 |
| osc_overlap (%) | ≥ 20 | 40.9 | 38.1 | 48.8 | 41.0 | 46.4 | 39.6 | 49.7 | 41.7 |
| spur (dBc) | ≤ -40 | -86.4 | -79.2 | -99.7 | -90.1 | -85.5 | -93.3 | -93.3 | -82.9 |
| osc_vox (V), project | ≤ 1.95 | 1.853 | 1.710 | 1.896 | 1.800 | 1.723 | 1.710 | **1.964 missed** | 1.890 |
| c2_total (pF), project | 1.2-2.2 | 1.697 | 1.556 | 1.593 | 1.694 | 1.551 | 1.501 | 1.734 | 1.667 |
| startup_forward, project | = 1 | **0 missed** | 1 | **0 missed** | 1 | **0 missed** | 1 | 1 | 1 |
| div_toggle (GHz), project | ≥ 3.85 | no value (4.6) | 4.6 | 4.6 | 4.6 | no value (4.6) | 4.6 | 4.6 | 4.6 |
| sampler_ok, project | = 1 | **no value (0)** | 1 | 1 | 1 | **no value (0)** | 1 | 1 | 1 |
| smp_loss_code, project | = 7 | no value (7) | 7 | 7 | 7 | no value (7) | 7 | 7 | 7 |
| arm wrong_way_count, project | = 0 | 0 | **30 missed** | 0 | 0 | 0 | **30 missed** | 0 | 0 |

The rows come from the osc bench (fmin, fmax, overlap, vox), the pfdcp bench (spur, c2_total), the startup
bench, the div bench (div_toggle, sampler_ok, smp_loss_code) and the arm bench. The osc_vox row binds at
ff_cold alone in the project's configuration, but it was held at every crossing in these runs. The osc bench
now runs oxide stress at the top supply (1.85 V and above) only, so the crossing configuration holds the row at
fs_cold and fs_hot, and the other crossings need `--at vdd=1.89` for it. The sampler, divider and
armed-detector rows of this table were run again after their mends (see below, and the arm bench in the design
notes, which read wrong_way_count 0 at sf_cold, sf_hot, fs_cold, fs_hot and ff_hot_lv). The tested divider
frequencies stop at 4.6 GHz, so div_toggle reads 4.6 wherever every tested frequency divides.

The runs moved with `--at` gave the following.

| run | figures | rows |
|---|---|---|
| startup, sf_cold at 27 °C | forward 0, ring forward (lag 44.6°), ord 111, amplitude 0.833 V | startup_forward missed |
| startup, fs_cold at 1.71 V | forward 1, ord 000, start 92.2 ns, amplitude 0.620 V | met |
| div, fs_cold at 1.71 V | fmax 4.6 GHz, sampler_ok 1, smp_loss_code 7, offsets +17.5 / -12.5 ps | met |
| div, sf_cold at 1.89 V | fmax 4.6 GHz, sampler_ok 1, smp_loss_code 7, then the bench failed (offset) | no value |
| osc, ss_cold at 1.89 V | fmin 2.7468, fmax 3.3189 GHz, overlap 45.5 %, vox 1.891 V | met |
| osc, ss_rc_low at 1.89 V, -40 °C | fmin 3.0862, fmax 3.6962 GHz, overlap 51.6 %, vox **2.018 V** | osc_vox missed |
| osc, ff_rc_high at 1.89 V, -40 °C | fmin 2.7467, fmax 3.3272 GHz, overlap 45.2 %, vox 1.890 V | met |

Every specification row held at every crossing. The nearest to their limits are osc_fmin at ff_hot_lv (3.0984 GHz) and
ss_rc_low (3.0876 GHz), with low capacitance, and osc_fmax at ss_cold (3.3134 GHz) and ff_rc_high
(3.3235 GHz), with high capacitance. The passives move the tank frequency more than the transistors do, so the
range's ends follow the capacitor corner.

## Misses

**The sampler's clock-loss detector never arms with a slow nfet at low supply or high frequency** (ss_cold,
sf_cold, sf at 27 °C, ss_rc_low). The ring starts forward at every one of these (lags 44.6, 90.4 and
135.5 to 135.7°), but ord reads 111, so startup forward = 0. At ss_cold and sf_cold the div bench also reads 111
for all four modes (sampler_ok = 0).
Scratch decks of the div bench's forward-mode sampler deck, with the inner nodes written out, show the cause.
The sampler's clock inverter (lecor_sampler XC0A/XC0B, N 6 µm against 39 µm of latch-clock and Schmitt gates)
does not pull its clock low within the short low phase. The internal clk bottoms at 0.43 V at sf_cold and
0.94 V at ss_cold, high for 71 % and 100 % of the cycle. The Schmitt trigger never flips (sy stays near 0 V,
ks at vdd). The pump window therefore never opens, node alive stays at 0 V, and dead stays high and forces ord
to 111.
At ss_rc_low the div bench's deck (3.2 GHz, a bench 10 µA bias) still works, with clk down to 0.03 V, but in
the startup bench (a scratch copy of its deck with the inner nodes written out) the ring runs at 3.34 GHz in
band 8 (low capacitance), clk bottoms at 0.30 V and the detector fails there too. At sf_cold with 1.89 V
the modes read right. Where the detector works the sampler's codes are right at every crossing.

**The sampler's sampling instant for a falling input leaves the ±30 ps grid at sf_cold, 1.89 V.** The div
bench's offset decks read 1 over the whole grid for falling inputs (the rising-input flip lies near +5 ps), so
flip_point fails and the bench exits 1. At ss_cold and sf_cold (1.71 V) the same measurement fails because
ord is forced to 111. The figures that the div bench printed before it failed are given in brackets above.

**The armed detector pumps the wrong way after the reference pause at ff_hot_lv and sf_hot**, as at the
specification's ff_cold, with wrong_way_count 30. From the first divider edge after the pause (edge 110) to the end
of the run, every cycle pumps DN (-200 to -245 fC) while the divider lags by 0.56 ns (sf_hot) or 1.1 ns
(ff_hot_lv) and more. This is the open item already listed for ff_cold. The other six crossings read 0.

**Oxide stress passes 1.95 V at fs_cold (1.964 V) and at ss_rc_low moved to 1.89 V and -40 °C (2.018 V).**
Both are the cross pair's gate-drain voltage (lecor_tank XM1) in band 0 with strong coupling, with vctrl at
the window top. The last sign-off run read 1.890 V at ff_cold, equal to the supply, so the
project's row, held at ff_cold alone, does not see the worst case. The osc bench feeds the tails from bench
current sources, so this stress does not yet include the bias spread below. Both are mended (section "Oxide
stress after the strong coupling leg was halved").

## Own figures

| figure | ss_cold | ff_hot_lv | ss_rc_low | ff_rc_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ib_osc (µA, 200 by design), div | 139.6 | 295.4 | 280.4 | 156.9 | 158.0 | 245.3 | 165.3 | 254.2 |
| bias_start (ns), div | 228.7 | 67.9 | 110.9 | 168.1 | 149.6 | 102.8 | 186.2 | 141.0 |
| start (ns), startup | 71.7 | 52.7 | 40.2 | 33.2 | 31.7 | 62.2 | 27.2 | 52.2 |
| amplitude (V), startup | 0.624 | 1.072 | 1.357 | 0.650 | 0.723 | 0.859 | 0.906 | 1.023 |
| obuf delay (ps), div | 184.7 | 125.2 | 156.8 | 123.6 | 157.2 | 148.9 | 127.0 | 132.0 |
| Icp·R (V, 4.8 ± 8 % by design), pfdcp | 4.484 | 4.488 | 4.738 | 4.741 | 4.491 | 4.510 | 4.972 | 4.967 |
| Kvco at lock (MHz/V), pfdcp | 81.1 | 83.2 | 81.6 | 85.3 | 84.5 | 73.5 | 72.9 | 77.9 |
| lock band, osc | 2 | 12 | 12 | 2 | 7 | 7 | 6 | 6 |

lecor_bias gives -30 % to +48 % of its design currents across the crossings, because it scales as 1/(µR²) with
no trim. The tails, buffers and sampler see this spread in the startup and div benches, while the osc and pfdcp
benches use bench current sources. Kvco at the lock point reads 85.3 MHz/V at ff_rc_high, just over the design
range of 65 to 85 MHz/V. Icp·R stays within 4.8 V ± 8 % at every crossing.

## Not run

The loop, model, phases, outen and ripple benches were not run at any crossing, and no row ran with
mismatch samples (the startup bench has the kit's mismatch on at its one fixed seed). The passive crossings
were not run at 1.71 V nor at the temperature ends, and at 1.89 V and -40 °C only on the oscillator. The
skewed corners were not run with low or high passives. No cell was changed for these runs.

## Sampler, divider and buffer enable after the mends

These figures are from the schematic. Each entry is one `signoff sim` run of the named bench on 2026-12-20 from
19:59 to 21:05 UTC, with the work tree's cells (lecor_sampler with the four-stage input chains and the bucket
pump, lecor_div with and without the clock buffer on q3, as marked). The commands were:

    signoff sim signoff/crossings/lecor-crossings.toml {startup,div} --corner C [--at temp=27 | --at vdd=1.89] --out build/crossings/NAME
    signoff sim signoff/lecor.toml {startup,div} --corner {tt,ss_hot,ff_cold} --out build/crossings/NAME

"sf, 27 C" is sf_cold with `--at temp=27`, and "sf_cold, 1.89 V" is sf_cold with `--at vdd=1.89`. "ord 000
from" is read from the startup run's own waveform file (the last time any ord bit is not low). CPU s is the
bench's cpu_s (bench and ngspice). The middle column's div runs had the divider before the q3 buffer, and the
last column is the final pair of cells.

| corner | startup forward / ord / ord 000 from (ns) / CPU s | div sampler_ok / smp_loss_code / smp_loss_ns / offset rise, fall (ps) / fmax (GHz) / CPU s | div with the buffered q3 (final cells): same figures |
|---|---|---|---|
| tt | 1 / 000 / 44.2 / 249 | 1 / 7 / 15.3 / 2.5, 2.5 / 4.6 / 244 | 1 / 7 / 15.3 / 2.5, 2.5 / 4.6 / 250 |
| ss_hot | 1 / 000 / 103.4 / 213 | 1 / 7 / 14.1 / -7.5, 7.5 / 4.6 / 209 | 1 / 7 / 14.1 / -7.5, 7.5 / 4.6 / 273 |
| ff_cold | 1 / 000 / 31.7 / 241 | 1 / 7 / 13.8 / 2.5, -2.5 / 4.6 / 249 | 1 / 7 / 13.8 / 2.5, -2.5 / 4.6 / 242 |
| ss_cold | 1 / 000 / 70.5 / 180 | 1 / 7 / 16.6 / 17.5, -2.5 / 4.6 / 212 | not run |
| sf_cold | 1 / 000 / 44.4 / 229 | 1 / 7 / 15.8 / 7.5, -7.5 / 4.6 / 244 | 1 / 7 / 15.8 / 7.5, -7.5 / 4.6 / 229 |
| sf, 27 C | 1 / 000 / 47.7 / 245 | 1 / 7 / 15.3 / 7.5, -2.5 / 3.85 / 217 | 1 / 7 / 15.3 / 7.5, -2.5 / 4.6 / 210 |
| sf_cold, 1.89 V | not run | 1 / 7 / 16.1 / 7.5, -2.5 / 4.6 / 202 | not run |
| ss_rc_low | 1 / 000 / 47.7 / 183 | 1 / 7 / 12 / 12.5, 2.5 / 4.6 / 277 | not run |
| fs_cold | 1 / 000 / 37.3 / 228 | 1 / 7 / 19.2 / 2.5, 2.5 / 4.6 / 217 | 1 / 7 / 19.2 / 2.5, 2.5 / 4.6 / 194 |
| sf_hot | not run | not run | 1 / 7 / 14.8 / 7.5, -2.5 / 4.6 / 242 |
| fs_hot | not run | not run | 1 / 7 / 14.6 / 2.5, 7.5 / 4.6 / 274 |

The crossing configuration has no outen bench, so the buffer's enable retiming (lecor_obuf, row min_pulse,
at least 40 %) was checked by running benches/outen.py by hand with signoff's environment. SIGNOFF_HEADER was a
header of the same form as signoff's for the corner and SIGNOFF_NETLIST the analog/ files of its seven cells,
set by a short shell script that is not kept in the project.

| corner | min_pulse_pct | runts | on_share (%) | CPU s |
|---|---|---|---|---|
| sf_cold | 47.58 | 0 | 53.0-54.3 | 106 |
| sf_hot | 48.19 | 0 | not read | 78 |
| fs_cold | 46.30 | 0 | 49.3-50.5 | 109 |
| fs_hot | 44.82 | 0 | not read | 86 |

lecor_obuf was not changed, because every run met 40 %.

The divider (lecor_div) reads fmax_ghz 4.6, the highest tested, at every corner above with the final cells. sf
at 27 C read 3.85 before the q3 buffer (cnt/8 edge count 7, 9, 7, ... at 4.2 GHz, see the design notes, section
"Sampler at the slow and skewed corners").

## Oxide stress after the strong coupling leg was halved

After the range was widened for the drawn array, oxide stress read 1.998 V at fs_cold and 2.050 V at ss_rc_low
moved to 1.89 V and -40 °C. The strong coupling leg of lecor_tank was then halved (+0.5 mA, design notes,
"Oxide stress at the crossings"). Schematic with the drawn array's extraction, one `signoff sim` run of the osc
bench each, 2026-12-21:

| run | vox_max_v, before | vox_max_v, after | largest analog stress after |
|---|---|---|---|
| fs_cold | 1.998 | 1.891 | top varactor slice's gate, 1.886 V |
| ss_rc_low at 1.89 V, -40 °C | 2.050 | 1.891 | top varactor slice's gate, 1.886 V |
| fs_hot | not run | 1.892 | |

The 1.891 V is the tanks' enable logic, whose gates sit at the supply. These runs feed the tails from the
bench's ideal references. With lecor_bias's own currents (+11 to +53 % of plan at ss_rc_low and ff_cold) the
stress reaches 2.00 to 2.30 V in scratch decks, which stays open in signoff/pending (osc-vox-bias). The start-up
bench read forward at ss_cold and sf_cold after the change (67.2 and 30.2 ns).

The tables above are of the vdd rail. The oscillator has since moved onto its regulator; the crossings were run
again on it:

## On the regulated rails (2026-12-22)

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
vref_f itself, which rises with temperature through the offset of lecor_vreg's second amplifier (design notes, "The oscillator on regulated rails"), and the recentred tank swings more.
Listed in signoff/pending (crossing-vox-fs-hot); the fix is vref_f's drift taken out of xa2, or that slice's tap
set under vref_f with the range and Kvco re-run. The div and arm benches (no regulator in them) read as before;
the sampler's offset is still over its plan at ss_cold and ss_rc_low (signoff/pending, sampler-offset-10ps). The
second call ran 02:33-03:18 UTC.
