# Lecor at the crossing corners

Lecor must work from 1.71 to 1.89 V and from -40 to 125 °C on every process corner of the kit. The sign-off
configuration runs three corners (tt, ss_hot, ff_cold), and the crossings below pair the other ends of that range.
They are run outside CI, on each block's shortest bench, by `make crossings`.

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
specification's limits and the project's own on the same figures as signoff/lecor.toml, with no `at`, because each
crossing sits at one temperature. Its cell lists must be kept equal to those of signoff/lecor.toml. The osc bench
judges oxide stress at the top supply only, so the row osc_vox stands at fs_cold and fs_hot; the other crossings
need `--at vdd=1.89` for it.

    signoff sim signoff/crossings/lecor-crossings.toml arm startup pfdcp div osc vreg ripple cpbias outen -j 1 \
        --corner ss_cold,ff_hot_lv,ss_rc_low,ff_rc_high,sf_cold,sf_hot,fs_cold,fs_hot

`make crossings CROSSING_BENCHES="outen"` runs some of the benches alone.

One bench at a time would take about three hours of wall time on 8 cores (an estimate from its osc and pfdcp runs),
because div and osc start two ngspice runs themselves; three benches at once (`-j 3`) ran arm, startup and div in
45 minutes.

## Results

The cells of be682ae, the oscillator on its regulated rails, schematic with the drawn array's extraction
(2026-12-22): osc and pfdcp through `make crossings`, then arm, startup and div through the same command with
`-j 3`.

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

Every range row holds at every crossing, the ring starts forward at all eight, and the divider, sampler and armed
detector rows hold. The range's ends follow the capacitor corner more than the transistors: the nearest to their
limits are fmax at ss_cold (3.3314 GHz) and fmin at ff_hot_lv and ss_rc_low. The tested divider frequencies stop at
4.6 GHz, so div_toggle reads 4.6 wherever every tested frequency divides.

Two items are open and stand in signoff/pending (design notes, "Open misses"):

- Oxide stress 1.960 V at fs_hot: the top varactor slice's Vgs in band 0 with strong coupling at the window's top.
  Its tap is vref_f, which rises with temperature through the offset of lecor_vreg's second amplifier.
- The sampler's timing offset: +17.5 ps at ss_cold and +12.5 ps at ss_rc_low against the 10 ps planned. The four
  ring modes still read right there.

### The outputs' enable and disable

The outen bench on the two-stage lecor_obuf, through `make crossings CROSSING_BENCHES=outen` (ended 2026-12-23 05:37
UTC, schematic with the drawn array's extraction, on the cells of commit 13291be):

| figure | ss_cold | ff_hot_lv | ss_rc_low | ff_rc_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| min_pulse (%, at least 40) | 48.46 | 48.21 | 48.27 | 49.18 | 47.06 | 48.21 | 49.67 | 47.58 |

No runt at any crossing. ss_cold is the sign-off corner ss_hot at its -40 °C end, where the single-stage buffer
gave a 0 % runt.

The phases bench at the sign-off corners' temperature ends, nominal models (no mismatch), on the same cells
(`signoff sim signoff/lecor.toml phases --corner tt,ss_hot,ff_cold --at temp=-40,125 --samples 0`, 2026-12-23,
schematic with the drawn array's extraction): worst spacing error 0.247 / 0.250° at tt, 0.456 / 0.550° at ss_hot and
0.191 / 0.173° at ff_cold (-40 / 125 °C). The spacing row itself is judged on 20 mismatch samples at tt in CI.

## Not run

The loop, model, phases, ripple, cpbias and vreg benches were not run at any crossing on the current cells, and no
row ran with mismatch samples (the startup bench has the kit's mismatch on at its one fixed seed). The passive
crossings were not run at 1.71 V nor at the temperature ends. The skewed corners were not run with low or high
passives.
