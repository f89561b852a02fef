# Lecor design notes

Each note is a design failure met: what failed, its cause and its fix. The notes are grouped by block, and a block
with work in the current round ends with a section for that round's notes. The open misses, with every attempt at
them, and the cost of the benches and of CI follow the blocks. Figures are from the schematic unless they name the
drawn array's extraction or the model, and each names the run that made it. A bench run is the project's bench
script through `signoff sim` (or by hand with a corner's header and the cells); a hand run is a deck written
outside the benches while a block was designed. A whole run is `make test` through `.ci/run` in a clean clone.

## Oscillator and tank (lecor_tank, lecor_coil, lecor_osc)

The tank as it is: an lvt cross pair (W 26) with its gates AC-coupled (Cx 225 fF, a ≈ 0.82) to vb = 0.76 vddo, a
coupling pair on its own tail, a 2.2 mA regeneration tail, three varactor slices (pfet_01v8, source and drain on
vss, well on vctrl) coupled through MIM to taps vk1, vk2 of vref_f and to vref_f itself, and the fixed MIM. The
coil is a pi model: 1.5 nH a side, Q 10 at 3.2 GHz, oxide 40 fF with 300 Ω to substrate at each end. Its figures
(osc bench, schematic with the array extracted): the range rows' and the oxide row's from the whole run of be682ae,
Kvco and swing from the bench's run on the same cells just before it.

| corner, temperature | fmin (GHz) | fmax (GHz) | overlap (%) | Kvco at the lock point (MHz/V) | swing (V) | oxide (V) |
|---|---|---|---|---|---|---|
| tt -40 °C | 2.8249 | 3.5048 | 39.0 | 85.3 | 0.907 | |
| tt 125 °C | 2.8321 | 3.5002 | 30.1 | 76.8 | 0.832 | |
| ss_hot -40 °C | 2.6753 | 3.3314 | 33.3 | 87.7 | 0.996 | |
| ss_hot 125 °C | 2.6829 | 3.3294 | 26.7 | 77.9 | 0.883 | |
| ff_cold -40 °C | 2.9907 | 3.6944 | 42.2 | 82.3 | 0.846 | 1.890 |
| ff_cold 125 °C | 2.9980 | 3.6860 | 33.4 | 73.7 | 0.730 | 1.890 |

The oxide figure is the tanks' enable inverters at the 1.89 V supply; the largest analog stress, the top varactor
slice's gate, is 1.873 V (hand run of the same cells). The varactors load vctrl with 1.05-1.48 pF at the lock
point. The nwell-to-substrate junction of the varactors is not modelled (the kit's continuous models have no such
diode).

| failure | cause | fix |
|---|---|---|
| the tuning curve folded back (varactor with source and drain on its well: 5.7 fF at Vgb -0.45 V, 17.8 fF at -1.2 V for 5/0.5 µm) | the channel inverts for Vg below vctrl - \|Vt\|, so C rises again | source and drain on vss, well on vctrl: the p+ regions hold the surface out of inversion, and C runs from depletion to accumulation only (4.3 to 20 fF for 5/0.5 µm) |
| a bank switch off at \|Vgs\| 1.90 V at tt (strong coupling, band 0; over 1.95 V at ff_cold) | off-state drains biased at vb_cpl (1.30 V) under the coupled swing | a second tap vbb as the banks' off-state bias (ports lecor_tank vbb, lecor_array vb_bank): 1.24 V at tt |
| cross-pair gate at Vgb 1.89 V and top varactor slice at 1.85 V at tt | with Cx 206 fF (86 % of the swing at the gate) the gate's top vb + aA and the worst Vgd vdd + A - vb + aA add to vdd + A(1 + 2a), which must stay under 3.9 V | a ≈ 0.7, vb lowered, the top tap under vb; since recentred on vddo (below) |
| Kvco 97 MHz/V at the lock point, then 63 MHz/V where the search locked | three equal slices with taps 0.22 V apart summed to a steep S-curve; spreading the taps moved the peak to 0.7 V, and the top tap cannot rise (oxide) | graded slices: 65-84 MHz/V from about 0.55 to 1.1 V at tt; later re-weighted with the array (below) |
| range at the corners within 2-7 MHz of the rows (ss_hot top 3.2817 GHz, ff_cold bottom 3.1127 GHz) | the kit's corners move the top band by -6.5 % and the bottom by +6 %, more than the 5 % planned | bank +11 % and the fixed MIM trimmed; the range widened again before the array was drawn (lecor_array section) |
| coupling lead 57.2° at ff_cold, 40.1° at ss_hot (budget then 45 ± 10) | poly R times MIM spreads -24 % to +27 % | Rb centred on 45° at tt; the budget became 45 ± 15° on the extracted, loaded array (design review SR-4); the spread stays about ±8° |
| ring stopped at 60 ns at ss_hot (startup bench) | the bias reaches the tails about 30 ns after the supply there, and the ring grows slowly from the mismatch seed (about 20 ns a decade) | the bench runs longer (now 250 ns, Benches); the cross pair was widened later (Capacitor array) |
| oxide stress 1.998 V at fs_cold and 2.050 V at ss_rc_low at 1.89 V, -40 °C (crossings, array extracted) | the strong coupling leg's +1.0 mA on top of 2.5 mA drove 0.8 V a side in band 0; the cross pair's worst Vgd is vdd - vb + A(1 + a) | the strong leg halved (+0.5 mA, XM7 W 80 → 40): 1.891 V at both, the enable logic at the supply, the top slice 1.886 V; hand runs gave 1.915 V at +0.7 mA and 1.901-1.917 V at +0.6 mA |
| on vddo with the first guess (vb 0.65 vddo), the swing 10-28 % under the old design's (ss_hot band 15: 0.490 V at -40 °C, 0.274 V at 125 °C against 0.572 and 0.380) | not the cross pair's triode: the lvt pair's Vgs with body effect is 0.67-0.77 V at 1 mA, so vb at 0.95 V left the tail node at 0.18-0.28 V and the tail out of saturation (1.64 of 2 mA at ss_hot 125 °C); hot corners are gm-limited, cold ones current-limited | vb 0.76 vddo (the tail keeps about 0.3 V hot), tail 2.2 mA (x44 on a 4 µm diode, Vdsat 0.19 V hot), Cx 225 fF; the tanks draw about 10.9 mA from vddo (12.9 with strong coupling) |
| Kvco 89.3 MHz/V at ss_hot -40 °C (aim at most 90) and the top slice at 1.892 V at ff_cold 125 °C | the cold curve is flat at 88-92 MHz/V from 0.75 V to the window's top; the top slice, tapped on vref_f itself (1.35 V there), took 1.5 Cmax of coupling and most of the swing | that slice's coupling Ca3 150 → 135 fF (120 fF cut the hot overlap to 24.9 %; narrower slices or lower taps moved Kvco the wrong way) |

## Capacitor array (lecor_array, layout/array.py)

lecor_array is four copies of one stage section (its bank, its Cc and Rb, its taps) turned by 90° about a centre
square that holds the four bias inverters. Cc and Rb sit at the receiving stage, so the long routes (tank k+1 to
stage k's Cc, 214.13 µm and 8 via4 each) lie on the tank side, and every route crosses its pair once in the corner
notch. The sign-off's DRC (the kit's KLayout deck and Magic's full rules), LVS (Netgen on Magic's extraction),
extraction and the lead row run in signoff/array.toml; in signoff/lecor.toml the array has its layout key, so every
bench that holds it simulates Magic's extraction (capacitance only). The sign-off's KLayout deck (sky130A_mr.drc)
checks npc's enclosure of a poly contact only inside areaid:core and has no rule for a contact's enclosure by its
poly, so tests/test_layout.py checks every poly contact of the drawing: inside its poly, with 0.1 µm of npc all round
(the kit's licon.15). The array's run in the whole run of be682ae:
DRC and LVS clean, 26,830 µm², 1,271 fF of wiring, lead 45.2 / 37.2 / 53.1° at tt / ss_hot / ff_cold.

| failure | cause | fix |
|---|---|---|
| the top band only 0.9 % beyond the row at ss_hot (3.310 GHz) and the bottom 0.8 % at ff_cold, before drawing | drawing takes range from the top | range widened on the schematic: banks Cb 4.65 / 6.65 / 9.49 / 13.49 µm with switches 5.5 / 11 / 22 / 44 µm, three slices on 0.36 / 0.55 / 0.725 vdd |
| the wider range: ring did not start within 150 ns at ss_hot | 20 % more C on the MSB and more varactor load; the on MSB switch stays lossy while its channel discharges through its 50 kΩ bias (about 40 ns) | cross pair W 26 with Cx scaled |
| oxide 1.935 V at ff_cold with the top slice on 0.75 vdd | the depleted top slice couples about 0.86 of the swing, not the 0.6 its Cmax suggested | top tap 0.725 vdd: 1.915 V |
| Kvco 58.8 MHz/V at ss_hot 125 °C; dips of 57-58 MHz/V at ff_cold with four slices | the lock point lies up to ±0.3 V from the window centre and the C-V curves move 0.3 V over temperature; a gap between the low slices and the top one | slice widths re-weighted by a fit over six corner and temperature points; three slices, the middle one on 0.55 vdd |
| top band 0.3 % beyond 3.28 GHz at ss_hot after extraction (3.3072 GHz) | extraction takes about 2.5 %, not 1 %: the bank nodes' plate and junction capacitance in series with the off switches (1.6 %), the tank routes (1.7 %), less 0.3 % for shared diffusions | fixed MIM 22.83 → 22.6 µm (about 20 fF a node): 3.3332 GHz extracted |
| a row of four stages: tank nets 84-93 fF, 19 fF between neighbours' tracks, the wrap route three times the others | a row cannot give a ring equal links | the pinwheel: tank nets 62-63 fF, at most 1.5 fF to another stage's tank |
| nominal tank spacing error 1.29° on the extraction (0.12° schematic; phases bench, tt, no mismatch) | the wrap link ran nested instead of crossed: tp0-tn0 5.24 fF against 6.11 | the wrap link drawn with the other links' crossing: 6.01 fF, 0.19° |
| tn nets 3 % above tp; pair coupling 10 fF | tank port stubs crossed the incoming lanes on the n side only; the pair's wires one lane apart in the notch | ports at the band's end, no stubs; tn steps three lanes away first: 6 fF |
| DRC: rpm.2, psdm.2, licon, mcon and via2 widths, licon.1, li.5, licon.9, psdm.1, psdm.5a, capm.2b_a, capm.11, m3.2 | one implant block per resistor; centres on half-grid points; side strips overlapping at ring corners; contacts too near diffusion ends or gates; a met3 line 0.85 µm from a MIM | one implant block a resistor column; centres and array origins on the 5 nm grid; strips stop at corners; licons 0.1 µm inside; gate pad 0.34 µm away; 2 µm margin at the section edge |
| the kit's other KLayout deck (sky130A.lydrc, front-end rules on): licon.15 at 32 places, with licon.1, licon.2d and licon.4 at the same contacts | the coupling resistors' head slots were counted by rounding across the 2.85 µm head: five 0.19 µm slots on a 0.71 µm pitch, the outer two 0.09 µm beyond the poly, so 0.095 µm of npc on the poly's side | slots 0.08 µm inside the poly, as the kit's own heads: four, with 0.175 µm of npc; the extracted netlist is unchanged. That deck, run on the fixed array (flat and hierarchical), still marks licon.7 at every 0.19 µm resistor slot (its rule asks a tap's 0.12 µm enclosure of every contact not 0.17 µm across) and m3.3ab and m4.5ab where a wide metal shape's wide and narrow parts meet, zero apart within one shape |
| LVS: res_generic_po, narrow taps, psdm 0.16 wide | the mirrored half's boxes (x0 > x1) shrank in the drawing functions | every drawing function sorts its coordinates |
| one-finger switches overlapped the next row | a 5.5 or 11 µm single finger is taller than the row pitch | switches stacked up the column on their own pitch |
| extraction made the oscillator decks 31 % slower | Magic extracts each finger as a device (64 switch devices at 3 / 3 / 5 / 5 fingers) | 1 / 1 / 3 / 3 fingers (odd counts keep the sides mirror images): +17 % |
| the coupling fault (Rb and Cc exchanged) would crash rather than fail startup_forward | a schematic swap alone no longer matches the layout, so extraction fails | the fault patches the schematic and the drawing, and its build redraws the layout: startup reads forward 0 (lag -44.8°, code 111) |
| the lead deck's tests failed on an unmeasured path | ngspice's `vector(8)` sentinel, and a ratio kept from the previous path after a failed `let` | sentinels from `0 * vector(8)`, `unlet r` before each path |

Left as it is: each tank wire's capacitance to vss differs by 0.7-0.8 fF between the wrap link and the others (the
sum a tank within 0.13 fF). The extraction counts met4 over each MIM's top plate as extra plate capacitance (about
4.5 % on every Cb and Cc, as on the kit's own generated MIM).

Phase spacing on the extraction against the schematic (phases bench at tt, 20 mismatch samples and nominal runs,
the drawn array before its last finger change, cells of 653c850):

| part | how measured | schematic | extracted |
|---|---|---|---|
| array, systematic | nominal tank spacing error | 0.12° | 0.19° |
| loads | divider and sampler against equal dummy loads, nominal | under 0.001° | under 0.001° |
| tanks and array with mismatch | worst tank spacing of 20; sigma of all spacings | 0.72°; 0.26° | 0.87°; 0.28° |
| buffers | sigma of (buffered - tank) spacing | 0.86° | 0.86° |

The tanks and the array keep within their 1° share; the buffers hold the budget's open part.

## Regulator (lecor_vreg)

A PMOS pass device (200 fingers of 10/0.15 µm, 2 mm) with a five-transistor error amplifier on vdd makes vout; the
gate's pole is dominant (the amplifier's output resistance with the pass Cgs and 1.6 pF MIM to vdd), so the gate
follows vdd above the loop's crossing. The reference is a beta multiplier on vout (delta-Vgs of a 1:4 pair across
R1, 10 µA) and vr = Vgs(M6) + I R2 = 0.73 V, M6 in weak inversion falling as fast as I R2 rises. vout carries
1.8 pF directly and 54 pF through about 0.4 kΩ, whose zero holds the no-load loop. vref_f is a native NMOS follower
from vout (800/0.5 µm) whose gate a second amplifier on vout holds from a filtered copy of the reference (1 MΩ,
0.4 pF), 1.30 V into 20 pF. A start-up window after en bypasses the filter and boosts the second amplifier. In
lecor_pll one instance (mp = 200, mcs = 30) gives vddo and vref_f, enabled by bias_en. Its figures in the whole
run of be682ae (vreg bench, schematic; rejection from the ripple bench's AC run with the oscillator's load):

| figure | tt -40 °C | tt 125 °C | ss_hot -40 °C | ss_hot 125 °C | ff_cold -40 °C | ff_cold 125 °C |
|---|---|---|---|---|---|---|
| least margin, both loops, no, light and full load (°) | 59.4 | 52.9 | 57.8 | 54.4 | 61.4 | 51.1 |
| vout at full load, 14 mA (V) | 1.460 | 1.451 | 1.467 | 1.440 | 1.461 | 1.483 |
| dropout (V) | 0.059 | 0.073 | 0.061 | 0.072 | 0.059 | 0.078 |
| vout within 1 % after en (µs) | 0.178 | 0.139 | 0.273 | 0.196 | 0.119 | 0.145 |
| vref_f within 1 % after en (µs) | 0.195 | 0.236 | 0.307 | 0.313 | 0.181 | 0.171 |
| quiescent current (µA) | 134.5 | 189.7 | 115.0 | 159.2 | 163.2 | 241.4 |

Rejection of vdd at 1 MHz with the oscillator's load: vddo 35.2 / 32.5 / 34.8 dB and vref_f 51.5 / 49.6 / 49.9 dB
at tt / ss_hot / ff_cold. The same bench on these cells, run at the three corners before that whole run, printed
the overshoot after en (0.07-4.70 %) and vref_f 1.287-1.360 V at full load.

| failure | cause | fix |
|---|---|---|
| vout 22 dB of rejection even at 1 kHz with lecor_bias's core copied on vdd | the beta multiplier without cascodes follows vdd through its mirror's Vds | the core on vout, with a start-up kick on the pass gate |
| vref_f from a PMOS pass on vout: 14 dB of loop gain at full load | 0.1 V across the pass (triode), and the amplifier's output so low that its input pair left saturation | the native follower, whose Vgs is near 0 at 0.12 mA with its source at 1.3 V |
| vref_f 28 dB with the follower's amplifier on vdd | a five-transistor amplifier's output follows its own supply | that amplifier on vout, the gate's capacitor to vss |
| vref_f followed vout within 3 dB at 10 kHz | pfet_01v8 loads' \|Vgs\| of 0.9 V left the input device little Vds under a 1.5 V supply | low-Vt loads: 44-51 dB |
| vout 1.418 V at ff_cold to 1.543 V at ss_hot, 13 dB at 1.71 V | M6 at W/L 2 sat near its zero-temperature point, so only the PTAT I R2 moved; a PNP reference (1.25 V) left no room under a 1.45 V rail, and a divided 1.25 V gave the self-supplied core a second operating point | M6 at W/L 20 in weak inversion, R2 about 10 kΩ: vr 0.73 V |
| loop margins 0-11° with 100 pF directly on vout, then 35-37° near 0.5 mA | the output pole inside the crossing; the light-load pole, found by a load sweep | the gate's pole dominant, 1.8 pF direct, an RC snubber for the no-load zero; the bench measures a light load |
| 19 dB at ss_hot, full load, with a 1 mm pass | 0.25 V across it, out of saturation | 2 mm and vout about 1.45 V |
| vout overshot to 1.74 V (tt), 1.84 V (ff_cold) after en | the start-up kick pulled the pass gate 0.2-0.4 V under its level before the core ran, and a strong kick on the mirror took vr to 0.85 V | a kick through a resistor (now 20 kΩ), a fast path only while vout is low, a weak mirror kick, Cr 0.4 pF so vr rises no faster than vout follows |
| vref_f within 1 % only after 1.5-2.5 µs, past BIAS | the filter settles in 4.6 time constants, and the follower's gate slews from a 20 µA amplifier | a start-up window: the filter bypassed and the amplifier boosted by 80 µA while a timing node x charges; the boost ends sharply (XMBO) before the bypass opens |
| vref_f still 0.321 / 0.354 µs at tt / ss_hot, full load | the boosted amplifier settled 28 mV off with 4 µm loads; the fading boost kicked vrf 5-8 mV high after the bypass opened; vout waited for the kick | loads 16 µm, the boost ended before the bypass, a longer window, the kick through 20 kΩ |
| at ss_hot -40 °C margin 44.86° and vref_f 0.395 µs; at 125 °C the no-load rejection fell (ff_cold: vout 23.8 dB) | a pole at fb (34 kΩ with the amplifier's input); cold, the pass needs its gate under 0.67 V where a standard-Vt kick stops near 1 V, and the boost tail sat in triode; hot, the gate sits near vdd where the amplifier's short loads near triode | about 35 fF across Rt (44.8 → 57.8°), a narrow low-Vt fast kick, the boost tail in weak inversion, Cg2 2.4 pF, the main amplifier's loads 32 / 1 µm |
| the bench stopped at a missing margin and exited 1 under the fault vreg_inputs_swapped, which signoff counts as no catch | the bench measured everything in one pass | operating points, supply sweep, rejection, start-up and loop gains measured each on its own; a figure the circuit does not have is not printed, and signoff fails that row |

Tried at start-up and not kept, each against ff_cold's overshoot or the settling at ss_hot: a weaker kick alone
(vout within 1 % only after 0.28-0.48 µs at ss_hot), faster kicks (overshoot 5.0-11.3 % at ff_cold), the start-up
tail in the main amplifier too (5.3 %), a capacitor from the pass gate to an inverted start-up node (vout stuck at
0.68-0.78 V at full load, cause not probed), the bypass as a pmos alone (vrf 5-50 mV off vrb), a shorter window (the
bypass opened before vrb settled). Cg1 0.8 pF, the main amplifier at 120 µA, a pass at l = 0.18 or 0.25 (8.8-22 %
overshoot cold) and a second amplifier with 64 µm inputs were not kept either.

Faults: vreg_snubber_r_missing reads vreg_pm 9.8 / 15.3° at tt -40 / 125 °C; vreg_inputs_swapped reads vreg_vout
0.730 / 0.617 V (vreg bench at tt in a patched copy).

Thin margins at be682ae: vref_f's settling at ss_hot (0.307 and 0.313 µs against 0.32), the overshoot there (4.41
and 4.70 % against the 5 % aimed at), vref_f's rejection at ss_hot -40 °C, full load (46.7 dB). At no load (RESTART
alone, tails off) the rejection at ff_cold 125 °C is 21.3 dB (vout) and 39.0 dB (vref_f). vref_f drifts from 1.29
to 1.32 V over temperature at tt and from 1.30 to 1.36 V at ff_cold. Cause: not the 0.73 V reference (-6.4 mV over
165 K at tt) but the second amplifier's systematic offset (-18.7 mV at -40 °C, +4.1 mV at 125 °C). It sets the
crossing fs_hot's oxide miss (Open misses). Not designed: the vddb and vddd instances, the bypass mode, mismatch
samples, layout.

### This round

lecor_vreg's bandgap reference and its rejection.

## Bias (lecor_bias)

A self-biased beta multiplier (res_high_po) with a start-up path gives ib_osc, ib_cpl, ib_buf and ib_smp. Its
outputs follow R and temperature strongly (hand runs of the cell alone, outputs at 0.7 V, against tt at 27 °C):
-30 % at ss with high R at -40 °C, -19 % and +26 % at tt at -40 and 125 °C, +12 %, +44 % and +84 % at ss with low R
at -40, 27 and 125 °C, +54 % at ff with low R at 125 °C. The osc, pfdcp and model benches feed the tails from ideal
references; the startup, div, phases, outen and loop benches use lecor_bias. Its tail references follow vdd by
0.6-1.4 MHz/V of the oscillator's pushing (Open misses, osc_push).

| failure | cause | fix |
|---|---|---|
| mirror devices drew one finger's mismatch for the whole device (XM2, XO1-XO3; found with the buffers' spacing) | they were written `m=N` without `mult=N`, and the kit scales a device's mismatch by mult alone | `m=N mult=N` on every multi-finger device |

### This round

lecor_bias's independence of the supply.

## Output buffers (lecor_obuf, lecor_obin)

lecor_obin is the input stage (the bias from ib, the input MIMs of 50 fF, the gate-bias resistors, the CML pair
with its 600 µA tail and 1.7 kΩ loads): all that a tank node sees, so the oscillator-only benches load the tanks
with it alone. lecor_obuf adds two self-biased inverter stages, each ac-coupled (stage 1 at 4 / 8 drives only
stage 2 at 5 / 10, which drives the clocks), the output NAND and inverter, and the enable retimed by three latches
on its own phase (transparent while it is low, high, low), so en_r changes only while the phase is low.
Delay from the tank's zero crossing to out is 167 / 211 / 257 ps at ff_cold / tt / ss_hot (ck 142 / 178 / 216 ps;
div bench, whole run of 839b2fa) against the 40 ps first budget: a CML stage and four CMOS stages cannot reach it in
this kit (an inverter is about 25 ps at fan-out 1). The delay is common to the
eight phases; its supply sensitivity is in the ripple figures.

| failure | cause | fix |
|---|---|---|
| CML gate bias at 1.83 V at tt: no headroom for the bias's PMOS | two stacked narrow nfet_01v8 diodes: narrow-width Vt rise and body effect | a resistor over a tail-mirror diode (now 18 kΩ over a 4 / 1 nfet_01v8) |
| 170 ps delay and soft edges after a 0.55 V CML swing | with a partial swing both devices of the inverter conduct; a weak cross pair fought stage 1 | 1 V CML swing (600 µA, 1.7 kΩ), no cross pair, fan-out about 1.5 |
| every oscillator-only run about ten times slower than the bare ring (12.4 s against 2.9 s for one band-end deck) | eight whole buffers' CMOS edges | lecor_obin split out as a leaf cell; the tanks see the same transistors |
| a 12 fF stand-in for stage 1 read every band 0.4-0.5 MHz low | the CML swing sets the pair's Miller load on the tank, and a larger load on cp, cn lowers that swing | a 15 fF MIM (2.6 × 2.6 µm) on each output: within 0.1 MHz of whole buffers |
| oxide stress 3 mV low with input stages alone | the swing reads 0.2-0.4 % low without stage 1's loss | the oxide-stress runs keep the whole buffers |
| spacing 7.88° in one sample (phases bench, 20 samples, four over 5°) | lecor_obin's tail written `m=24` without `mult=24` (so one finger's mismatch, √24 too large), and the shared ib net let each bias stack's Vt set its share of the current (the 1 × 0.15 replica above all) | `mult=` on every multi-finger device; the replica replaced by a resistor bias; loads 2p85 × 13.7; stage 1, NAND and output inverter larger, lvt N: delay sigma 0.70 → 0.59 ps (sixteen buffers on one sine, tt_mm, hand run), worst spacing 3.52° over 20 samples |
| 20 % pulses (tt) and 9.5 % (ss_hot) when out_en toggled (outen bench) | the minimum C2MOS master closed at a mid level and its keeper did not restore it; the slave passed 0.97 V on, and the NAND's pull-down was half on | (a) stronger master and keepers: a near-metastable close; (b) three C2MOS latches: the stacked pull-ups too slow at ss_hot; (c) the second latch a pass gate: the shared en slowed to 300 ps; (d) en through two inverters: each latch still took most of its half period; (e) three pass-gate latches from unstacked inverters, en through three inverters: 47.33 % tt, 46.85 % ss_hot |
| no operating point at ff_cold with attempt (e) | with stage 1 at its trip point every latch is half open, and strong keepers make each a bistable | minimum keepers (f): 46.88 % at ss_hot, and an operating point in an op-only copy of the ff_cold deck, though not yet in the bench's own run. The outen bench has since run at every corner (47.51 / 46.64 / 48.51 % in the whole run of be682ae); the change that mended ff_cold's operating point was not recorded |
| enable retiming with minimum C2MOS latches took over 100 ps, 16 % runts at ss_hot | the slave's node, loaded by a 10 µm NOR PMOS, did not flip in the low half period | NAND(x1p, en_r) with an inverter, the slave driving en_r directly |
| a 31.37 % pulse on ph1 at ss_hot when out_en toggled (outen bench, whole run of 2449c2f) | the cascoded lecor_obin's smaller, slower CML swing (0.66 V single-ended at ss_hot) left stage 1 at 5 / 10 swinging 0.12-1.43 V, so the retiming latches' pass gates, clocked by x1n and x1p, were both partly on and the third latch's node sat at 0.97 V | stage 1 at 7 / 14: 0.09-1.48 V; min_pulse 47.2 / 45.98 / 47.81 % at tt / ss_hot / ff_cold (outen by signoff sim, 2026-12-22 15:31-15:40 UTC, schematic); 8 / 16 also held (46.08 % at ss_hot) but took the loop's power to 59.98 mW at tt, 7 / 14 gives 58.93 |

### This round

lecor_obuf's stages at ss, 1.71 V, -40 °C: the pulse width while the outputs are enabled or disabled.

| failure | cause | fix |
|---|---|---|
| a 0 % runt (20 of them) and high times of 27 to 80 % while out_en toggled at ss_hot, -40 °C (outen by signoff sim, 2026-12-23, schematic) | lecor_bias's ib_buf is about 30 % low there, so lecor_obin's swing was 1.10-1.60 V, and stage 1, its pfet's \|Vt\| near 1 V, drew 42 µA at its trip point (308 at tt): it swung 0.31-0.96 V (hand runs, ideal tank sines), the NAND turned that into a long high time and the retiming latches, clocked by it, were never fully on or off | two stages: stage 1 at 4 / 8 drives only stage 2 at 5 / 10 through its own 98 fF and 48 kΩ self-bias, and stage 2 drives the NAND, the ck driver and the latch clocks; the single stage's dummies go. The clocks swing 0.01-1.57 / 0.02-1.49 V there (hand runs, ideal tank sines); min_pulse 47.66-49.27 % at the three corners and both temperature ends (whole run of 839b2fa), 47.06-49.67 % at the eight crossings ("Lecor at the crossing corners", The outputs' enable and disable). Tried by hand first and not kept: a wider pfet in stage 1, an lvt pfet (8 / 0.35), a cross-coupled pair on its outputs and larger CML loads (stage 1 at most 1.16 V there); stage 2 dc-coupled (0.00-1.70 V, but the phases deck with the divider and sampler found no operating point at tt, -40 °C) |

## Divider and dummy loads (lecor_div, lecor_dload)

Two TSPC ÷2 stages, then three static ÷2 stages of transistor-level master-slave flops (the kit's flip-flops toggle
at only 1.0-1.2 GHz at ss_hot). cnt is the ÷8 node. lecor_dload copies the divider's first TSPC input and one
sampler input. The div bench reads fmax 4.6 GHz (the highest tested) at every corner and crossing.

| failure | cause | fix |
|---|---|---|
| the static stages did not divide | transmission gates written with gate and source swapped (d g s b order) | pin order corrected: they divide to 5.5 GHz with ideal edges at ss_hot |
| cnt read wrong at 4.2 GHz at sf, 27 °C (counts 7, 9, 7, 9; fmax 3.85 GHz) | q3 clocked the next static stage directly, whose load on q3 alternates with its own state: cnt's period alternated 1895.9 / 1917.0 ps | a two-inverter clock buffer between q3 and the ÷16 stage, as q1 and q2 had: fmax 4.6 GHz |

Open: ck1..ck3 carry the sampler's input and a lecor_dload (which holds a copy of a sampler input), two sampler
inputs against one on ck0 and ck4..ck7 (Open misses).

## Sampler (lecor_sampler)

Clocked sense latches sample ck1, ck2, ck3 on ck0's rising edge, each input compared with its own complement
through a delay pair; a clock-loss detector (Schmitt trigger, bucket pump, node alive) forces ord to 111 within
about 14-19 ns of the ring stopping, never the forward code 000. Each phase's input is a four-stage inverter chain.

| failure | cause | fix |
|---|---|---|
| sampled 40-90 ps after ck0's edge, a falling input 40 ps earlier than a rising one | a StrongARM comparing with vdd/2 decides a 1 fast and a 0 slowly | each input compared with its own complement, a delay pair on the data side |
| two modes misread at ss_hot | the outputs did not precharge in the short low phase of a slow, heavily loaded clock | a stronger clock driver, 2 µm precharge |
| the clock-loss detector held the pump window open | a three-inverter L = 0.5 delay chain could not follow 3.2 GHz, and a node name was shared by two paths | minimum-L chain, distinct node names |
| a stopped ring could pump alive through a mid-rail clock | the buffer's ck settles near mid-rail, not a rail | a Schmitt trigger squares the clock first, with 3 / 1.5 µm stacks so it toggles at 3.2 GHz at ss_hot |
| clock loss took 30 ns at ss_hot | detector trip about 0.55 V, 5 µA bleed | trip about 0.9 V, 7.5 µA bleed |
| the detector never armed with a slow nfet (ss_cold, sf_cold, sf at 27 °C, ss_rc_low): startup_forward 0 | the N 1 / P 2 input inverter drove the second inverter at fan-out 6, so the internal clock bottomed at 0.09-0.94 V and the Schmitt trigger never flipped | four inverters a phase on the clock and data paths, fan-out about 2 a stage (a three-stage try still bottomed at sf_cold) |
| the pump window's width followed the P/N ratio (a 60 ps race of gate delays) | the old pump conducted while two gate delays overlapped | a bucket pump: 18 fF filled while clk is high, emptied into alive while it is low, with a stronger Schmitt and 3 µm switches |
| clock loss 16.4-21.7 ns with the stronger pump | alive sits 0.1-0.3 V under vdd, and the long-L trip follows the nfet threshold | Ca 66 fF: 13.8-19.2 ns over nine corners |
| falling inputs read 1 over the whole ±30 ps grid at sf_cold, 1.89 V; the sampling instant +7.5 to +17.5 ps late | the same weak input inverter (a falling input crossed 40 ps apart from a rising one); the first data-path dummy too light | the four-stage chain; the data-path dummy N 10.5 / P 6: +2.5 / +2.5 ps at tt |

A DC sweep of a stopped ck0 from 0 to vdd (hand runs at seven corners) keeps alive at or below 3 mV and ord0 at vdd
at every level. Open: the sampling instant at ss_cold and ss_rc_low (Open misses).

## Detector, pump and filter (lecor_pfd, lecor_cp, lecor_lf)

lecor_pfd is a tri-state detector of static six-NAND flip-flops; while armed it cuts any UP or DN pulse over about
1 ns at the outputs, clears a state held over a reference pause (the stale rule), and flags wide. lecor_cp steers
UP and DN currents from replica-biased sources (Icp = V_mid / R_rep, R_rep matched to the filter's R), with a dummy
branch held at vctrl; pre ties vctrl to a 6/14 vdd tap. lecor_lf is R ≈ 16 kΩ, C1 ≈ 22 pF and a 0.4 pF MIM C2, the
varactors' load on vctrl making up the rest of C2 (1.43-1.92 pF in total in the whole run of be682ae).

| failure | cause | fix |
|---|---|---|
| reset pulse 430 ps with a four-inverter reset delay (aim 150-300 ps) | clock to q 140 ps and clear to q 210 ps with unit gates | the NAND's output is the clear itself, the clear path 2-3x wider; then the output NAND's PMOS 1.5x, q's 4x: 198 ps at tt, 250 ps at ss -40 °C |
| pulse cut at 1.6 ns | a 26 kΩ / 53 fF rise delay and a slow ramp into the detecting inverter | Rd 12 kΩ: about 1.0 ns at tt |
| pump current 60 µA instead of 300 µA | `mult=` on a kit MOS scales only its mismatch | `m=N mult=N` on every multi-finger device |
| UP/DN mismatch 6.9 % at vctrl 0.35 V | the DN sink at L = 1 with 0.3 V across it | DN fingers 9/3, UP fingers 30/2 (same overdrive, longer L): 3.5 % at tt |
| static phase offset 73 ps | upb lagged up by 56 ps, so the UP source floated at turn-off and dumped 25 fC a cycle into the dummy | up through an always-on pass gate and an inverter, upb through two inverters: skew under 5 ps, offset about 20 ps |
| dummy node 114 mV below vctrl at 1.4 V | pfet_01v8 needs \|Vgs\| of 1.17 V, so the buffer's pair left saturation | low-Vt loads and pair, 50 µA tails; residual +45 / -18 mV at the window ends (17 fC a cycle at the bottom) |
| armed detector pumped the wrong way after a reference pause (arm bench, wrong_way_count 30 at ff_cold, ff_hot_lv, sf_hot) | the DN flip-flop held through the pause spent the first returning reference edge; with the divider still behind, every later reference edge cleared a DN set by the previous divider edge | while armed, a state is stale when its delayed state is high and its own clock input is low; each flip-flop has its own clear NAND3(qu, qd, not stale-other), so the other side's edge clears the stale state alone. A first idea, a 5 ns age delay, was not built: it would call a divider leading by under half a period stale. wrong_way_count 0 at every corner and crossing |
| wide missed DN pulses of 1.0-1.4 ns | the flag was sampled at the reference edge and cleared three gate delays later | sampled at a rise delay of the edge (the cut's R and C), so such a pulse has set the flag or ended |
| wide stayed high once set | three unit inverters gave a runt clear (1.38 V low) | long-L single inverters into NANDs for clear and set; the flag a NAND latch |
| wide counted a held state twice (sf_hot) | a level-set latch set again when the clear ended | the latch set by a short pulse at each rise of lu or ld |
| reset pulse 148.9 ps at ff_cold with the split clears at 6x | the clears' NAND3 too fast at ff_cold | 5x (2.1 µm): 156.5 ps at ff_cold, 244.6 ps at ss_cold |
| the pump's loop 2 had no phase margin (-4 to +9°), code 00 oscillating at every corner; output-noise peak +30.8 / +30.1 / +35.2 dB at 21-46 MHz, tt / ss_hot / ff_cold (design review RV-1) | two slow poles in loop 2: ng (the amplifier into the sinks' gates, about 17 kHz) and y (the pair's ro, about 4 MHz); the gain crossed at 20-47 MHz past -180° | Rz-Cz from y to vss (15 kΩ, 4 pF, a zero at 2.6 MHz), so loop 2 crosses on the ng pole alone: 60-75° |
| Rz-Cz alone raised the 1-10 MHz noise floor by 10-23 % | gain peaking near the new crossing, and the amplifier's input noise driven into Rz | the replica pair Mp2, Mnref doubled (8 fingers): floor 7-18 % under the old one, +30 µA of supply |

The cut time follows the rise delay's RC: 0.79 ns at ff_cold to 1.58 ns at ss_hot (arm bench). The stale rule's
UP-side threshold rests on the reference's duty (the benches use 49 %). In the whole run of be682ae: cp_bias_pm
62.9 / 64.4 / 60.5°, cp_noise_peak 0.34 / 0.60 / 0.33 dB, Icp 296 / 237 / 369 µA. The pump's loops move by under
1° between vctrl 0.35 V and vdd - 0.35 V. The pump's bias loops by code (cpbias bench on the lecor_cp of a9229e2,
schematic; its worst figures are those of the whole run of be682ae):

| corner | code | loop 1 pm (°) / ugf (MHz) | loop 2 pm (°) / ugf (MHz) | noise peak (dB) at (MHz) | floor (pA/√Hz) |
|---|---|---|---|---|---|
| tt | 00 | 78.3 / 8.73 | 62.9 / 14.91 | 0.28 at 6.3 | 34.4 |
| tt | 01 | 83.3 / 7.92 | 67.1 / 13.63 | 0.32 at 4.5 | 42.9 |
| tt | 10 | 87.6 / 7.91 | 71.5 / 13.56 | 0.22 at 2.9 | 54.7 |
| tt | 11 | 92.5 / 6.56 | 74.9 / 11.50 | 0.34 at 3.0 | 66.4 |
| ss_hot | 00 | 81.1 / 5.09 | 64.4 / 8.45 | 0.51 at 3.9 | 34.5 |
| ss_hot | 01 | 85.3 / 4.87 | 67.9 / 7.78 | 0.52 at 3.0 | 43.4 |
| ss_hot | 10 | 86.4 / 4.95 | 71.8 / 7.79 | 0.52 at 1.8 | 53.9 |
| ss_hot | 11 | 92.6 / 4.43 | 74.5 / 6.69 | 0.60 at 2.0 | 66.2 |
| ff_cold | 00 | 75.7 / 13.75 | 60.5 / 23.80 | 0.33 at 10.9 | 33.8 |
| ff_cold | 01 | 80.8 / 12.30 | 65.1 / 21.59 | 0.23 at 6.6 | 42.8 |
| ff_cold | 10 | 86.3 / 12.04 | 70.2 / 21.23 | 0.13 at 4.1 | 54.7 |
| ff_cold | 11 | 90.6 / 9.89 | 73.9 / 17.88 | 0.24 at 4.3 | 66.6 |

UP currents at vdd/2 at tt: 238.0 / 297.4 / 371.5 / 460.3 µA by code (DN 237.5 / 296.5 / 370.2 / 458.4).

## Loop model and noise estimate (model/)

The edge-by-edge model moves from event to event (reference and divider edges, the end of the reset pulse, the
armed cut); between events the filter advances by its exact solution and the oscillator's phase is the integral of
the lock band's measured curve. Every parameter comes from a block run at the same corner in the same bench run:
the preset, every band at the preset, the lock band's curve, the varactors' load, the pump's currents and steered
nodes, the filter's R, C1, C2, the reset pulse and cut, the divider's delay. bw and pm are judged at both extreme
lock points the search allows (half a band step plus one count of the fifth window either side of 3.2 GHz). The
noise estimate refers each source to where it enters the loop, shapes it by the fitted loop and integrates 10
kHz-40 MHz; ngspice has no periodic noise analysis and its devices are silent in transient, so it is an estimate.

| failure | cause | fix |
|---|---|---|
| the model corrected the settling run too fast (1548 against 1641 ps after nine cycles) | during a pulse the pump gave 178-250 µA into vctrl, not 297: the UP source's node follows vctrl through the switch and holds about 1 pF above 1 V, and that charge goes to the dummy at turn-off | each steered node's capacitance (a slew run) joins C2 while its switch is on: within 17 ps |
| agree_pct 19.8-20.6 % | lecor_pll's tank-node wire loads (3 fF each) made its oscillator 2.9 MHz slower than the oscillator-only tuning runs | the wire loads in the oscillator body of every bench: 9.8 %, then 4.16 / 3.96 / 5.22 % in the whole run of be682ae |
| bw_min 1.260 MHz at tt with the preset at vdd/2; then 0.828 MHz at ss_hot with the preset at 6/14 of vdd | the steep part of the tuning curves lies below V_mid and does not follow vdd (plateau 0.33 vdd at ss_hot, 0.50 at ff_cold); a band 23.5 MHz below the target locked where Kvco is 30 MHz/V. A preset of 6/15 missed at both outer corners and pm at ff_cold (47.7°) | the preset at 6/14 of vdd, and the varactor slices re-weighted so that Kvco holds over the lock points the search allows at every corner and temperature (Capacitor array): bw 1.78-2.67 MHz, pm 54.9-62.0° in the whole run of be682ae |
| model bench failed at ff_cold: the pump sweep did not span 0 to vdd | 38 steps of 0.049737 V summed past 1.89 V and ngspice dropped the last point | the sweep stops half a step beyond vdd |
| the noise estimate failed under a fault and voided the loop's figures | one exception ended the bench | the bench prints no jitter when the estimate fails and keeps bw and pm |
| the kick response read on the kicked tank alone (360 fs, relaxing to 80 fs over 7 ns) | the other tanks take their share | the ring's phase is the mean of the four tanks |
| scatter of ±1e11 rad/C on the tail node's sensitivity | pooled crossings counted a tank twice | each tank's last crossing before the read, then their mean |
| the bias steps read their baseline within 1.2 ns of the last kick | too few crossings, the kicks still relaxing | 3 ns without kicks before the first step |
| a device on two nets that crossed in one window got one key twice ("device already exists") | keys by device alone | keys by net and device |
| the tail's slow sensitivity from the kicks five times the measured pushing | kicks read 0.7 ns apart, before the amplitude settles | the tails' slow noise through the measured pushing (1 % reference steps) |
| kicks scheduled for 3.2 GHz at a 3.186 GHz point covered a third of the cycle and gave 3 ps | an assumed frequency | a short run measures the frequency first; the estimate fails when a node's kicks leave more than 60° of the cycle unsampled |
| `benches/model.py` hid the model package | the bench folder first on the path | the project root first |

Checks of the estimate: half the kick charges moved the sensitivities' rms by 1-4 %, so the kicks stay linear,
and two runs of the same point give the same total to six digits.

Not modelled: an oscillator-only run driven by the transistor run's own vctrl ran 2.5 MHz above the static curve
(the varactor gates' 30 kΩ let them follow a fast vctrl step for some 10 ns); its share of model_agree is not
known. Not counted in the jitter: lecor_bias's noise, vddo's noise on the coils' centre taps (S_vddo about 9-14
MHz/V), the bias resistors' slow noise, the ladder taps' correlation, the pump while steered to its dummy.

Jitter shares in the whole run of be682ae (estimate, fs rms 10 kHz-40 MHz, tt / ss_hot / ff_cold): the varactor
gate bias with vref_f's noise 243 / 320 / 190, reference 223 / 213 / 229, pump 163 / 226 / 125, tail mirror diodes
130 / 125 / 110, divider 110 / 160 / 110, detector 95 / 150 / 78, filter R 67 / 86 / 53, total 428 / 526 / 377.
vref_f's noise (about 540 nV/√Hz at 100 kHz, 110 at 1 MHz, tt) reaches the taps whole, and the taps carry about
-58 MHz/V, so the varactor bias share rose from 43 / 54 / 35 fs before the regulator (whole run of e54821a). The tail
mirror's share doubled at tt and ss_hot with the 2.2 mA tails; its cause was not isolated. A larger filter
capacitor in lecor_vreg would cut vref_f's share; not tried.

## Logic (rtl/, tb/, model/plant.py)

The logic's bench runs the reset test in Icarus and 39 cocotb cases around model/plant.py, the analog part as the
logic sees it, built from the model bench's fit of each corner (tests/cases/plant_*.json, generated from the whole
run of 7956c43). Seven planted slips (the LOCKED row with arm 0, the fifth count taking the farther band, lor not
freezing the codes, wide ignored for lock, tails on in RESTART, void windows counted in LOCKED, the search
inverted) each made at least one case fail.

| failure | cause | fix |
|---|---|---|
| the div_clk and cnt_clk domains stayed unknown through reset (a cold start hung in LIVE) | their reset synchronisers took rst_n itself, and with those clocks stopped no event cleared them | both take the clk_ref domain's synchronised reset as their asynchronous input |
| ORDER passed in one cycle | the forward-code count ran in every state and reached 8 in LIVE | it counts only in ORDER after the settling wait |
| lor never cleared during the search | a divider off the reference's frequency repeats a sample now and then | lor clears after 64 samples with a reference edge and no 8-sample gap |
| the plant's held-vctrl test expected 42 mV, the model gave 55 mV | the answer took the charge over C1 + C2 only, not the leakage's drop across R | the known answer has both terms |
| the manual-band case searched although CTRL.manual was written | the bench's writes fell inside reset | the bench writes once the bus is live, three clk_ref cycles after release |
| one Icarus process slowed as cases ran on (0.17 s alone, 7 s as the 29th) | the same case repeated slows about 10 % a repeat in one process | groups of six cases, one process a group, two at once |
| one group's cases never ran and another's twice | cocotb's runner keeps a run's settings on the runner object, shared by two threads | a copy of the built runner for each process |
| a planted fault (void windows counted in LOCKED) passed the gap cases | each case ended before the window holding the gap was decided | the gap cases judge two windows past the gap |
| the cold-start runner raised nothing on a failed case | cocotb's runner exits the interpreter on a failed case | the exit is caught and the result files decide |
| the fault search_inverted cost 2.6 times the design's bench | the failing cases ran on in FAIL to their time-outs | a wait for what FAIL never shows ends once the logic is in FAIL with nothing queued, and a case ends at its first failed check: failures 86 → 35, the same cases failing |

Cold start, model with the RTL: 14.975 µs at every corner in the whole run of be682ae, because lock comes at the
end of a count window. With three restarts after ORDER time-outs 23.975 µs (tb/coldstart.py on the tests/cases
parameter sets).

## Logic flow (flow/)

flow/run.sh takes rtl/ through the kit's stock OpenROAD flow on sky130hd, with yosys's own adders (SYNTH_ARGS =
-noabc), a fixed router seed, and the slang front end. The slow corner is ss_n40C_1v60 (1.60 V is the kit's
highest ss supply below 1.71 V with a library at both temperatures, and there the cells are slower at -40 °C than
at 100 °C); the fast corner ff_n40C_1v95. The constraints are in "Lecor logic: reference", "Clocks and
constraints". The flow's `make lvs` fails as installed and is not used; nothing stands in for a sign-off DRC or LVS
of the routed logic. In the whole run of be682ae: 0 route violations, setup slack 0.030 ns, hold slack 0.055 ns,
1,847 cells, 30,340 µm².

| failure | cause | fix |
|---|---|---|
| setup missed by 2.5 ns on cnt_clk and 1.2 ns on clk_ref at the slow corner | the 11-bit counter incremented, compared and muxed in one 2 ns cycle; a dfrtp's clock to Q is 0.8-0.9 ns there | lecor_count rebuilt with one or two gates before every flop, checked against the previous module over 6.36 million cnt_clk cycles |
| the search's pick: two carry chains in series | two distances formed, then compared | compared without forming them (proved equal by yosys's equiv_simple) |
| the window synchroniser mapped to a set flop (1.23 ns clock to Q) | it reset high | synchronised inverted, resetting low |
| one flop drove nine bits through a buffer | yosys merged three equal flag flops | the copies live in lecor_slice, kept whole |
| or3 and or4 cells (1.4 ns) on the decision paths | the mapping chose them | those cells not used; synthesis maps against the slow library |
| a reset-removal check on the count domain 0.04 ns short | the flow's hold repair inserts no buffer while a setup violation remains | closed once setup closed |
| setup -0.035 ns at 0.10 ns of clock uncertainty | | 0.05 ns, the clocks' jitter alone, since they are propagated and derated: +0.030 ns |

## Simulation view (view/)

lecor_view holds the real lecor_ctrl and a behavioural analog part reduced from model/plant.py, timed per corner
from the model bench's fit (view/lecor_view_timing.svh, generated by view/gen_timing.py). The committed timing
comes from model bench runs on the circuits of commit bc7bcba, before the regulator: its ring starts are 33 / 95 /
20 ns against 110 / 175 / 67 ns in the whole run of be682ae. The view bench met every row there (cold start 14.975
µs at each corner as the model's, relock 4.82 µs after the reference returns).

| failure | cause | fix |
|---|---|---|
| the corner could not be set with iverilog's -P | Icarus 13 does not bind a string parameter passed down from an enclosing module's string parameter | the corner passed as a literal through a macro |
| the analog part did not compile | Icarus 13 lets no function call a task, assigns no slice of a two-dimensional array and allows no automatic variable in fork ... join_none | void functions, one-dimensional tables, timers as delayed nonblocking assignments of a generation number |
| 17 CPU-s for 15 µs of simulation | vctrl and the frequency taken every eighth of a cycle | once a cycle: 7 s, the same state times |
| `import model` found benches/model.py | benches/ first on the path | the project root first |

## Benches

The loop bench's form (design review DR-5) rests on a measurement: the whole transistor loop (about 1,000 devices)
ran 25.6 steps a second at a 6.25 ps longest step, 0.16 ns of simulated time a second with KLU (1.6 times slower
without), at tt. About 1.3 µs to settle and 3 µs to show the lock holds would take 5.2 hours a corner. So the
settling run takes the transistor detector, pump and filter with a behavioural oscillator and divider fitted at the
corner (2 µs), and the whole loop in transistors runs ten reference cycles from lock with a 0.5 ns step.

| failure | cause | fix |
|---|---|---|
| loop bench, settling run: went the wrong way, then slipped | the detector's flip-flops came out of the operating point with DN set, and the behavioural divider's start kick gave a rising edge | both flip-flops cleared at t = 0 by `.ic` on their six nodes; the behavioural pair started by `.ic` at its phase: lock in 1.03 µs at tt |
| loop bench, settling run: a straight-line oscillator overstated the gain fourfold at 1.6 V | the transistor curve flattens outside the window | the behavioural oscillator follows a pwl of the lock band's measured curve |
| loop bench, transistor run: started with a 2.45 ns error instead of 0.5 ns | the divider's first edge comes about 6 cycles after release, not 16 | the reference placed 0.5 ns before the 6-cycle edge |
| loop bench on the rails: "4 paired divider edges, need 11" | the tank nodes' `.ic` at vdd ± 50 mV put 0.35 V across each 3 Ω coil half once the centre taps were on vddo, and the ring stopped | the osc bench's forward-phased charge kicks (15 mA for 50 ps a stage) in place of the `.ic` |
| start-up bench on the rails: startup_forward 0 at tt and ss_hot | the ring grows only once vddo passes about 1.35 V, about 170 ns after the supply at ss_hot (it stalls near 0.95 V while the tanks turn on) | the bench runs 250 ns, inside BIAS |
| the osc bench's 16 band ramps would take about 45 minutes a corner | the whole buffers cut the ring's simulation speed tenfold | 32 short runs (6 ns) at the window's two ends for the range and overlap, one 40 ns ramp for the lock band's Kvco and its load on vctrl |
| one pool for all of the loop bench's runs would queue the lock point's band runs behind the blocks' fits | a single queue | the band and lock-band runs have two workers of their own, the blocks' runs a third |
| a node `.ic` started the ring at 3.2 V differential (66 mA in each coil) | the operating point honours it through the coils' 3 Ω | a forward-phased charge kick (0.75 pC a stage in 50 ps) |
| batched band-end points at vctrl 1.45 V not bit-identical to their single decks | ngspice reads `1.4500` as 1.4500000000000002 in a netlist and as 1.45 after `alter` | `alter` values written as the netlist computes them |
| the pfdcp bench's tone depended on where its 64-point grid fell (24 µV low to 101 µV high) | the pump's pulse on vctrl is a 0.3 ns spike | the tone is the Fourier integral of the waveform between ngspice's points, in closed form: worst spur -85.48 → -85.29 dBc on the lock runs of a9229e2 |
| doc/results.md showed one bw and one pm a corner | the pivot kept one value a place | both values joined; the datasheet takes the worst |
| cpbias bench's first form took 325 CPU-s | one deck of 44 pump copies, whose set-up grew faster than the copies | one deck a code and one noise deck: about 100 CPU-s a corner |
| the probed copy dropped an instance's parameters | the amplifier line rebuilt from its nodes alone | parameters kept apart from the ports; a test |
| the ripple bench's old copies read lecor_obin's direct pushing 3.85 against 2.24 MHz/V at tt | each lecor_obin fed from an ideal 25 µA source | the copies take lecor_bias as lecor_pll does |

The ripple bench takes the oscillator's pushing from vdd at 1 MHz as S_vddo × |H_vddo| + S_vref × |H_vref| +
S_direct (each rail's static pushing from two copies at ±10 mV with vdd fixed, the regulator's transfer from an AC
run with the oscillator's load, the direct path from two copies on vdd ± 10 mV with the rails held), the parts as
if in phase. Checked against open-loop transients (hand runs at tt, the oscillator with its regulator and
lecor_bias, vctrl held): at 1 MHz from vdd 1.73 MHz/V measured against a 2.87 bound; vddo alone 9.77 in phase and
-11.62 in quadrature against S_vddo 9.20; vref_f alone -56.87 / 8.72 against -58.30; vdd with the rails held 1.58
against 2.54; at 10 MHz from vdd 7.25 against a 6.05 bound. So vddo's path is not static: the varactor gates sit on
their taps through 30 kΩ and see the tank's common mode through Ca above 10-20 MHz, and at 1 MHz |S_vddo| is 1.6
times its static value. The divider's half of that check was not run.

### This round

The ripple bench's 1 MHz form (the vddo term taken at 1 MHz, not at its static value).

## Open misses

Each is listed in signoff/pending, with every attempt and its figures.

**osc_push (project row, design review SR-6, SR-10).** Missed: 2.80 / 0.96 / 4.54 MHz/V at tt / ss_hot / ff_cold
against 0.55 (ripple bench, whole run of be682ae). Parts: S_vddo 9.20 / 14.19 / 8.15 MHz/V, S_vref -56.57 /
-69.51 / -50.55, S_direct 2.49 / 0.39 / 4.23; the rails give 0.31 / 0.57 / 0.31 after their rejection.
- First attempt, the regulated rails (be682ae): the tank's own pushing reduced to the rails' 0.31-0.57 MHz/V, but
  the direct path round the regulator remains. Copies on vdd ± 10 mV with the rails held, one path changed at a time
  (hand runs, tt): 2.24 MHz/V as the bench has it, 0.86 with the tails' references ideal, 2.47 with every reference
  ideal, 0.63 with lecor_obin's loads on a fixed 1.8 V. lecor_obin's load resistors on vdd push about 2.5 MHz/V (the
  input pair's drains follow vdd and their capacitance reaches the tank through the 50 fF coupling), partly cancelled
  by its bias current rising with vdd; lecor_bias's tail references add 0.6-1.4 MHz/V. At ss_hot the rails alone
  exceed the row: the tank's 14.2 MHz/V from vddo asks 44 dB, the taps' -69.5 MHz/V 57 dB.

**supply_pj (stretch row, gates nothing).** Missed: 20.6 / 23.9 / 17.3 ps peak to peak for 20 mV at 1 MHz (ripple
bench, whole run of be682ae) against 1 ps. Parts: the divider 16.61 / 20.55 / 12.34 ps (its delay on vdd), the
buffers 1.95 / 2.68 / 1.40, the oscillator 1.91 / 0.72 / 3.36, the pump 0.13 / 0.002 / 0.17. At 1 MHz the loop
barely helps (the error transfer is 0.70-0.89).
- First form, all on vdd (ripple bench at tt, before the regulator): 40.3 ps; the oscillator -31.9 MHz/V, of which
  the ladder taps carried about -40 MHz/V (a hand run with the ladder's top on a fixed 1.8 V gave +7.2 MHz/V).
- Attempt: varactor taps referred to ground from ib_cpl (a pfet mirror into vk3; hand copy at tt): the oscillator
  -31.9 → -10.8 MHz/V, pj 40.3 → 25.8 ps. Not kept: the taps would follow lecor_bias's spread (+20 % at ss_hot,
  -16 % at ff_cold, estimated), and the divider and a buffer alone leave 18.5 ps.
- Attempt: the oscillator on lecor_vreg (kept): 20.6 ps at tt. Left: the divider's and the buffers' rails.

**Oxide stress with lecor_bias's own tail currents (osc-vox-bias).** The osc bench feeds the tails from ideal 200 and
100 µA references. Its oxide deck with lecor_bias's outputs in their place (band 0, window top, whole buffers; hand
runs, schematic with the array extracted, the cells of be682ae):

| case | on vdd, before the regulator | on vddo, strong coupling | on vddo, normal coupling |
|---|---|---|---|
| ss_rc_low, 1.89 V, -40 °C (bias +11 %) | 2.026 V | 1.918 V (top slice) | not run |
| ss_rc_low, 1.89 V, 27 °C (+43 %) | 2.295 / 2.071 V | 2.145 V (cross pair Vgd) | 1.991 V (top slice) |
| ff_cold, 1.89 V, 125 °C (+53 %) | 2.166 / 2.003 V | 2.038 V (top slice) | 1.992 V (top slice) |

- Attempt: the strong leg halved (kept, Oscillator): normal coupling already fails at those corners, so no smaller
  leg mends it.
- Attempt: the tanks on vddo (kept): 0.08-0.15 V off, not enough. Needs tail references with less spread or an
  amplitude loop that sets the tail against the swing.

**Oxide stress at the crossing fs_hot (crossing-vox-fs-hot).** 1.960 V against 1.95 V (osc bench at fs_hot, 1.89 V,
125 °C, the cells of be682ae, array extracted): the top varactor slice's Vgs, strong coupling, band 0, window top.
It read 1.890 V on the vdd rail. Cause: its tap is vref_f, which rises with temperature through the second
amplifier's offset, and the recentred tank swings more. fs_cold reads 1.891 V, ff_cold 1.890 V. Needs vref_f's
drift taken out, or that slice's tap set under vref_f with the range and Kvco re-run.

**Sampler's sampling instant (sampler-offset-10ps).** +17.5 ps at ss_cold and +12.5 ps at ss_rc_low (rising inputs,
div bench, 5 ps cells) against the 10 ps planned; -7.5 to +7.5 ps at tt, ss_hot and ff_cold. The four mode codes
read right at every corner and crossing (a mode's margin is 39 ps). Cause: for a rising input, f falls through the
delay pair's weak n about 40 ps before d rises, so d and f cross near ground (0.17 V at ss_cold, 0.31 V at tt),
where the lvt input pair barely conducts: the latch waits 37 / 22 / 22 ps at ss_cold / tt / ss_hot, and the delay
pair adds 18 / 20 / 37 ps to the rising path, which cancels only at tt. The rise-fall split changes sign from cold
to hot.
- First attempt: the delay pair's P/N split: equal offsets at tt, but the data pulses lost their width at ss_hot.
- Second attempt (kept): the data-path dummy retrimmed after the four-stage chains: met at tt, ss_hot and ff_cold.
- Third attempt, hand copies with the flip found to 1.25 ps (present cell: tt +4.0 / +1.2, ss_hot -7.2 / +6.9,
  ss_cold +15.3 / -4.4, ss_rc_low +12.5 / +1.2 ps): two balanced stages more (-36 to -47 ps, the data 35 ps late); d
  from the fourth stage and f an inverter of d (within 10 ps at six corners, -17 to -19 ps for falling inputs at five
  others); d from one slow stage, f from two fast ones (-27.5 ps at ss_hot); four input devices a latch (-37.8 ps at
  ss_cold, an output left at 0.61 V). None kept. What would remove the cause: a complement from the ring (the CML
  stage has both polarities, a port change) or a sense latch with n and p input pairs.

**Unequal clock loads (dload-extra-sampler-input).** ck1..ck3 carry two sampler inputs (the sampler's and
lecor_dload's copy) against one on ck0 and ck4..ck7. One such input costs about 5 ps of buffer delay at tt
(dload_skew_ps). Nominal phases runs show ph_k and ph_k+4 spacings equal within 0.001°, and the spacing row
includes it. Needs a dummy load without the sampler copy on ck1..ck3.

**The pump's lock run is not settled where its tone is read (pfdcp-lock-unsettled).** The pfdcp bench's 1.2 µs lock
run reads its tone over the last 0.4 µs. C1's charge from the first edges' 67-80 ps offset drains with R C1
(280-430 ns), and vctrl sits 2.9-3.4 mV above its `.ic` (the behavioural oscillator's trapezoidal step error,
(ωh)²/12). At ff_cold, -40 °C vctrl's cycle means wander 7.3 mV over 3 µs and the tone takes 6.6-107 µV by window;
the cause was not found. A start nearer the steady state (vctrl, C1 and the dummy at the lock point plus that
offset, the reference delayed by the first edges' offset) did not settle it either. The spur row holds by about 45
dB (worst -84.9 dBc in the whole run of be682ae).

**Buffers' share of the spacing budget.** The row is met, 4.743° worst of 20 samples at tt (whole run of 839b2fa,
schematic with the array extracted; sample 5, ph2-ph3, where ph3's buffer is 3.7 ps slower than ph2's, 2.0 of it
in stage 1), but with less margin than the single-stage buffer's 3.133° (whole run of f411d07). The buffers' delay
sigma is 0.79 ps against the 0.2 ps (1°) share (hand runs: 128 buffers on one ideal sine at tt with the kit's
mismatch; 0.59 ps for the single stage at 7 / 14): the second stage adds its own delay and stage 1 at 4 / 8 matches
worse. Stage 1 at 6 / 12 (stage 2 at 4 / 8) gave 0.70 ps but drew about 1.3 mW more at tt (eight times one
buffer's current), which the power row has no room for; a longer stage 1 (0.2 or 0.25 µm) was no better and lost
the swing at ss, -40 °C; stage 2 dc-coupled gave 1.03 ps.

## Cost of the benches and of CI

CI aims at 30 minutes on 8 cores, and the whole `.ci/run` must stay within 240 CPU-minutes so that a 2-core host
finishes within CI's 120 minutes. CPU time depends on the host: the same commit (653c850) took 224.9 CPU-minutes on
one 8-core host and 464 on an 8-core `Intel(R) Xeon(R) Processor @ 2.00GHz`, so costs compare on one host only.

| commit | date | host CPU | wall (min) | CPU (min) | verdict | what changed |
|---|---|---|---|---|---|---|
| 8adb574 | 2026-12-20 | not recorded | 70 | 225 | OPEN | first whole loop |
| 862a63c | 2026-12-20 | not recorded | 36.9 | 245.3 | FAIL (pending rows with nothing failing) | oscillator-only runs on lecor_obin |
| 7956c43 | 2026-12-20 | not recorded | 35.1 | 231.5 | OPEN | ISF from 48 kicks; osc_vox on the osc runs |
| 877456d | 2026-12-20 | not recorded | 42.0 | 254.8 | OPEN | the logic and its bench; the detector's stale rule and wide |
| f3228c5 | 2026-12-20 | not recorded | 37.7 | 224.2 | OPEN | detector runs at 50 ps steps, oxide at the top supply, ISF from 32 kicks |
| 653c850 | 2026-12-21 | not recorded (the faster host) | 40.5 | 224.9 | array PASS, lecor OPEN | the drawn array; switch fingers, batched points |
| e54821a | 2026-12-21 | Intel Xeon @ 2.00GHz | 75.9 | 471.9 | PASS, PASS | the logic's flow and the view |
| e54821a, `--release` | 2026-12-21 | Intel Xeon @ 2.00GHz, shared | 163 | 536.7 | lecor PASS (the array not run with --release) | release bars |
| a9229e2 | 2026-12-21 | Intel Xeon @ 2.00GHz, a release run beside it | 67.6 | 409.0 | PASS, PASS | KLU in the large decks, shorter divider and ISF decks, runs side by side, lf_r_half on a pfdcp row; cpbias |
| e68ac8b | 2026-12-21 | Intel Xeon @ 2.00GHz, alone | 48.1 | 297.8 | PASS, PASS | the run cache, looplin for lf_r_half, logic cases ending at their first failure, the plant's cheaper steps, a 9 ns shorter transistor run |
| be682ae | 2026-12-22 | Intel Xeon @ 2.00GHz, shared with the crossings | 83.9 | 397.1 | array PASS, lecor OPEN | the regulator in every oscillator deck, the start-up deck at 250 ns, the ripple bench's new form, bench vreg |
| 5da4526 | 2026-12-22 | AMD EPYC | 16.1 | 75.6 | not recorded | code written once (the start kicks, the margin check, the load constant) with the decks' text unchanged; documents |
| 2449c2f | 2026-12-22 | not recorded (the project's CI) | 31.9 | not recorded | lecor FAIL (min_pulse at ss_hot) | the run cache removed; cascoded lecor_obin and lecor_bias |
| f411d07 | 2026-12-22 | AMD EPYC, alone | 41.3 | 223.2 | PASS, PASS | stage 1 of lecor_obuf widened; the regulator's feed-forward; faults 941 s wall |
| 839b2fa | 2026-12-23 | AMD EPYC, alone | 48.9 | 279.9 | PASS, PASS | lecor_obuf's second stage; min_pulse at both temperature ends (outen twice the runs); faults 969 s wall |
| 53e6d38 | 2026-12-24 | AMD EPYC, alone | 49.9 | 274.1 | PASS, PASS | the array's resistor heads redrawn (same extraction); faults 1043 s wall |

`make loop` on a clean clone took 14.6 minutes and 23.0 CPU-minutes (e68ac8b) and 14.4 and 22.3 (787b670), both on
the Intel host and quiet. On c70f497 it took 8.8 minutes and 13.4 CPU-minutes (user 794.1 s, system 10.0 s) on the 8-core AMD EPYC host,
quiet, and ended with every loop row met at tt and the plot drawn. The loop bench's transistor run takes 144 CPU-s at tt on the AMD EPYC host.

Bench CPU by whole run (the sum of each bench's cpu_s, minutes; Intel Xeon @ 2.00GHz):

| bench or fault | e54821a (quiet) | a9229e2 (shared) | e68ac8b (quiet) | be682ae (shared) |
|---|---|---|---|---|
| loop | 84.2 | 88.4 | 55.2 | 58.3 |
| model | 66.8 | 56.3 | 43.6 | 68.2 |
| phases | 50.6 | 37.2 | 30.1 | 41.0 |
| osc | 27.3 | 32.4 | 28.6 | 38.0 |
| startup | 27.3 | 21.6 | 14.8 | 36.3 |
| pfdcp | 34.3 | 32.8 | 25.7 | 33.8 |
| ripple | 21.1 | 19.9 | 7.2 | 13.2 |
| div | 20.9 | 20.9 | 15.9 | |
| flow | 16.6 | 17.5 | 15.3 | |
| arm | 13.1 | 14.4 | 14.9 | |
| outen | 10.3 | 9.8 | 9.9 | |
| cpbias | | 5.8 | 5.8 | |
| vreg | | | | 2.7 |
| fault cc_rb_swapped | 27.7 | 19.4 | 16.4 | 32.1 |
| fault lf_r_half | 53.6 | 13.5 | 0.2 | |
| fault search_inverted | 10.7 | 11.4 | 6.5 | |
| faults vreg_inputs_swapped, vreg_snubber_r_missing | | | | 5.5 |

Blank entries were not recorded. By the two hosts' ratio, be682ae's run is about 193 CPU-minutes on the faster
host: within 240, over the 150 aimed at. The start-up deck at 250 ns (36.3 minutes, and 32.1 in its fault) is the
largest new cost.

Cuts, each checked against the figures before it on the same decks (pairs run side by side on one host):

| cut | saved | check |
|---|---|---|
| ngspice's KLU solver in the large decks (phases, startup, osc's oxide runs, div's sampler decks, ripple, ISF) | 17-35 % of each deck | the same waves within 2 µV, every figure the same |
| the loop bench's transistor run beside the fits, the settling run after them; three ngspice at most | wall time 1549 → 1215 s at tt | every figure the same |
| divider fit run 16 ns, not 28 | 41 % of the run | delay within 0.01 ps |
| ISF run at 3.125 ps steps, not 1.5625 | 43 % of the run | jitter 0.3379 ps both, shares within 2.6 % |
| the fault lf_r_half on row pfdcp_pm (bench looplin), not on the model bench's pm | 53.6 → 0.2 CPU-minutes | pm 45.34 / 50.72 / 40.96° under the fault: caught at tt and ff_cold |
| logic cases end at their first failed check, waits end in FAIL | the fault's bench 16 % | the design's 39 records the same to the byte |
| the plant model's steps in plain floats, np.interp's core | the logic bench 11-20 % | 20,631 replayed runs the same to the bit |
| the transistor run ends at 0.116 µs, not 0.125 (its last divider edge read at about 111.5 ns) | about 65 CPU-s a corner | the same counts and errors; power 57.0296 → 57.0433 mW |
| the osc bench's band-end points and the model's tuning points batched with `alter` | about 5 minutes | every point's waves byte-identical |
| start-up deck 130 ns (later 250 ns for the regulator) | about 4 minutes | ss_hot forward, start 88.2 ns |
| pfdcp lock run and arm run at 50 ps longest step | about 17 minutes | spur about 0.9 dB higher, wrong_way_count 0 (the arm deck at 25 ps gives the same judgements) |

Tried and not taken, because a figure moved: phases without the divider and sampler (the worst spacing 0.04-0.08°
lower, and a row with a maximum must not read low); phases at a 12.5 ps step (the ring 9 MHz slow); phases'
settling under 8 ns; the pfdcp lock run at 100 ps (vctrl 8 mV off) or 0.8 µs (tone not settled); the settling run
at 100 ps (edges 36 ps off); the ISF at 6.25 ps (tail share +4 %); osc's oxide runs shorter (the varactor stress
still rises); the arm deck at 100 ps (wide missed 7); startup stopped once the mode is steady (the amplitude still
falls at 130 ns); math.exp in the plant (not numpy's bit-exact SIMD routine).

### This round

CI's cost with the two-stage buffer. The whole run of 839b2fa (AMD EPYC, alone) took 279.9 CPU-minutes; by bench (sum
of each run's cpu_s, minutes): loop 51.3, model 34.5, ripple 31.6, phases 24.6, osc 23.2, startup 19.0, pfdcp 15.7,
outen 11.9, div 8.9, flow 8.3, arm 5.8, looplin 5.0, vreg 3.8, cpbias 3.1, logic 1.4, view 0.7, and the five faults
in 969 s of wall time. Against f411d07's run the benches whose decks hold lecor_obuf rose 11 to 41 % (outen 164 %, with
both temperature ends), but so did those without it (pfdcp 7 %, looplin 35 %, vreg 41 %, cpbias 55 %), so not all of the
rise comes from the decks. CI's cost stays over its budget (signoff/pending, ci-cost).

## Supply pushing round the regulator (figures from the ripple bench by signoff sim, 2026-12-22, schematic)

| failure | cause | fix |
|---|---|---|
| lecor_obin pushed the tank about 2.5 MHz/V from vdd | the input pair's drains followed vdd through the load resistors, and their capacitance reached the tank through the 50 fF coupling | the pair cascoded (lvt 30/0.6, gate on the bias stack ib, vcm below it): its part 0.093 / 0.004 / 0.088 MHz/V at tt / ss_hot / ff_cold |
| lecor_bias followed vdd 19-24 %/V | uncascoded beta multiplier and mirror | lvt cascodes gated I RP above the PMOS mains and I RN above the core's K device; four cores in parallel so it settles in 0.1-0.5 us: tails' part 0.005 / 0.055 / 0.039 MHz/V |
| lecor_bias's ib_buf still moves 10-34 %/V hot | lecor_obin's bias node sits at 1.15-1.62 V, no room for the cascode | not fixed (signoff/pending, ib-buf-headroom) |
| the pump's replica tails in triode cold (RV-8) | tail and diode sized for strong inversion under a vdd/2 input | tails 24/2 at 3/4 of a 32/2 diode, pairs 8/0.5: margin at least 0.107 V everywhere |
| the static S_vddo understated vddo's pushing at 1 MHz | varactor gates and bias nodes with corners of a few to tens of MHz | S_vddo from a step on vddo in held copies, transformed at 1 MHz: 1.67-1.78 times the static value at tt, 1.2 at ss_hot; within 0.3 % of a 1 MHz sine at tt; `make ripplecheck` at ss_hot: measured 0.654 against a 1.371 MHz/V bound (static form's error +99 %) |
| a bandgap lecor_vreg (delta-Vbe, Banba core on vdd) did not reach the rejection | the pass device's drain coupling with the loop gain left at 1 MHz, not the reference, limits it | not kept: it held vddo and vref_f within -0.9/+1.7 % but gave 31-32 dB and 43-46 dB, 43.9 deg at tt and vref_f settling 0.325-0.375 us; next: a cascoded or longer pass device, or feed-forward onto the gate |
| the oscillator's other vdd pins pushed 0.47 / 1.75 / 2.13 MHz/V | the tails' gates reached their mirror diodes through series nfets gated at vdd: the tail's ripple at twice the oscillation (17 mV pk-pk through Cgd) rectified in them with an offset set by their vdd-driven overdrive; and the band switches' gates sat at vdd, so their on-resistance (the switched capacitors' Q and effective C) followed it | the tails' gates on the mirror diodes themselves, turned off by pull-downs on the references; the band bits to the switches through two inverters on vddo: 0.004 / 0.006 / 0.005 MHz/V (ripple bench, 2026-12-22 16:58-17:05 UTC) |
| vddo's rejection 32.5-35.3 dB at 1 MHz with the oscillator's load | the pass gate must move (1 + gds/gm), about 1.15 times vdd, to hold the pass current; the extra 0.15 is a capacitive current (about 0.6 pF a volt) that only the error amplifier's gain at 1 MHz supplied | feed-forward: a PMOS whose gate is held still at 1 MHz drives vdd's ripple, k = gm R about 2.9 times, into about 20 kOhm, and about 0.4 pF carries it onto the pass gate; k holds over corners because its current is the core's |
| with the feed-forward alone, vddo stopped near 40 dB (scratch AC deck) | the error amplifiers' pair drains followed vdd, so the pairs' gds fed supply current through the mirror to the pass gate | both amplifiers' pairs cascoded (lvt 16/0.5, gate vc about 1.1 V from the core): vddo 48.42 / 49.91 / 46.27 dB, vref_f 67.7 / 69.13 / 62.99 dB at tt / ss_hot / ff_cold (ripple bench, 2026-12-22 16:58-17:05 UTC); osc_push 0.204 / 0.101 / 0.218 MHz/V |
| a longer input pair to cut its gds made the rejection worse (27.5-34 dB) | its larger input capacitance put a pole at fb inside the loop's band | not kept |
| the cascodes' cost | XA2's higher output resistance pulls g2's pole down: the least phase margin 46.8 deg (ff_cold, 125 C; 51.1 before), vref_f settling 0.319 us at ss_hot against 0.32, start-up overshoot 7.6-9.5 % at ss_hot (4.7 % before; vc starts at 0 V, so XA1 cannot pull g1 until the core runs; not probed) | open: XA2's cascode gate on vout, vc up before the main amplifier runs |

Third attempt at osc_push (this table's last five rows): 0.204 / 0.101 / 0.218 MHz/V at tt / ss_hot / ff_cold, met; the
second attempt read 0.971 / 2.43 / 2.649 and the first 2.80 / 0.96 / 4.54. The run cache is
gone: every bench runs what it needs at its own corner.
