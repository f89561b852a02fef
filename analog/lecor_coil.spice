* lecor_coil: centre-tapped differential coil of one LC stage, as a pi model (SKY130 has no inductor device).
* It is a model of an on-chip spiral, not a kit device and never drawn, so its elements are ideal L, R, C.
*   a, b : the tank nodes (tp, tn); ct : centre tap (vdd); sub : substrate (vss)
* L 1.5 nH a side (3.0 nH differential, halves not mutually coupled in this first cut): the largest allowed, so
*   the fixed capacitance per node stays low (1.65 pF at 3.2 GHz) and the swing per mA high (Rp ~300 ohm a side).
* Series R 3.02 ohm a side: Q = 2*pi*3.2 GHz*1.5 nH / 3.02 = 10.0 at 3.2 GHz.
* Oxide C 40 fF from each end and the tap to its own substrate node, 300 ohm of substrate to `sub`: spiral
*   over field oxide (about 200 um outer size, estimate); this branch lowers Q by about 3 % at 3.2 GHz.
.subckt lecor_coil a b ct sub
La   a  a1  1.5n
Ra   a1 ct  3.02
Lb   b  b1  1.5n
Rb   b1 ct  3.02
Coxa a  sa  40f
Rsa  sa sub 300
Coxb b  sb  40f
Rsb  sb sub 300
Coxc ct sc  20f
Rsc  sc sub 300
.ends lecor_coil
