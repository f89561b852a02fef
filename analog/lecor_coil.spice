* lecor_coil: centre-tapped differential coil of one LC stage
* The kit has no inductor, so the spiral is a pi model of ideal elements and is never drawn.
.subckt lecor_coil a b ct sub
La   a  a1  1.5n $ largest allowed: low fixed c per node, high swing per mA (rp 300 ohm a side)
Ra   a1 ct  3.02 $ q = 10 at 3.2 GHz
Lb   b  b1  1.5n $ halves not mutually coupled
Rb   b1 ct  3.02
Coxa a  sa  40f $ oxide under a 200 um spiral (estimate), lowers q by 3 %
Rsa  sa sub 300
Coxb b  sb  40f
Rsb  sb sub 300
Coxc ct sc  20f
Rsc  sc sub 300
.ends lecor_coil
