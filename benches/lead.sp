lead: lecor_array's coupling section, the phase lead of each coupling gate on its source tank node at 3.2 GHz
* tank nodes: sources at vdd in the forward mode (stage K at -45K degrees), 0.4 V a side
* coupling devices as in lecor_tank: drain on the opposite tank node (Cgd's Miller load), normal tail current

vdd vdd 0 {vdd}
vbc vb_cpl 0 {0.69*vdd}
vbb vb_bank 0 {0.33*vdd}
* band 7, the lock band at tt
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0

vtp0 tp0 0 dc {vdd} ac 0.4 0
vtp1 tp1 0 dc {vdd} ac 0.4 -45
vtp2 tp2 0 dc {vdd} ac 0.4 -90
vtp3 tp3 0 dc {vdd} ac 0.4 -135
vtn0 tn0 0 dc {vdd} ac 0.4 180
vtn1 tn1 0 dc {vdd} ac 0.4 135
vtn2 tn2 0 dc {vdd} ac 0.4 90
vtn3 tn3 0 dc {vdd} ac 0.4 45

xdut tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 cgp0 cgp1 cgp2 cgp3 cgn0 cgn1 cgn2 cgn3 vb_cpl vb_bank b0 b1 b2 b3 0 lecor_array

* coupling pairs (lecor_tank XM3, XM4), tails (XM6, normal leg: 20 x 25 uA = 0.5 mA a pair) and mirror diodes (XM9)
icpl0 vdd ngc0 25u
XMd0 ngc0 ngc0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
vit0 cs0 ct0 0
XMt0 ct0 ngc0 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMp0 tn0 cgp0 cs0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn0 tp0 cgn0 cs0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
icpl1 vdd ngc1 25u
XMd1 ngc1 ngc1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
vit1 cs1 ct1 0
XMt1 ct1 ngc1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMp1 tn1 cgp1 cs1 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn1 tp1 cgn1 cs1 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
icpl2 vdd ngc2 25u
XMd2 ngc2 ngc2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
vit2 cs2 ct2 0
XMt2 ct2 ngc2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMp2 tn2 cgp2 cs2 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 tp2 cgn2 cs2 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
icpl3 vdd ngc3 25u
XMd3 ngc3 ngc3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
vit3 cs3 ct3 0
XMt3 ct3 ngc3 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMp3 tn3 cgp3 cs3 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn3 tp3 cgn3 cs3 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
* tails: the normal coupling current, 0.5 mA a pair
let itail = (i(vit0) + i(vit1) + i(vit2) + i(vit3)) * 1000 / 4
echo "tail_ma = $&itail"
ac lin 1 3.2e9 3.2e9
* cgpK from tp(K+1), cgnK from tn(K+1); stage 3 from tn0 and tp0 (crossed)
let lead = 0 * vector(8) - 1000
let gain = 0 * vector(8) - 1
let r = 0
unlet r
let r = v(cgp0) / v(tp1)
let lead[0] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[0] = mag(r)
unlet r
let r = v(cgn0) / v(tn1)
let lead[1] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[1] = mag(r)
unlet r
let r = v(cgp1) / v(tp2)
let lead[2] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[2] = mag(r)
unlet r
let r = v(cgn1) / v(tn2)
let lead[3] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[3] = mag(r)
unlet r
let r = v(cgp2) / v(tp3)
let lead[4] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[4] = mag(r)
unlet r
let r = v(cgn2) / v(tn3)
let lead[5] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[5] = mag(r)
unlet r
let r = v(cgp3) / v(tn0)
let lead[6] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[6] = mag(r)
unlet r
let r = v(cgn3) / v(tp0)
let lead[7] = 180 / pi * atan(imag(r) / real(r)) + 180 * (real(r) lt 0) * (1 - 2 * (imag(r) lt 0))
let gain[7] = mag(r)
* each path measured: none left at its start value
let done = 0
let m = 0
repeat 8
  let done = done + (lead[m] gt -999) * (gain[m] ge 0)
  let m = m + 1
end
if done = 8
  let m = 0
  repeat 8
    let x = lead[m]
    echo "lead_deg = $&x"
    let x = gain[m]
    echo "cg_gain = $&x"
    let m = m + 1
  end
else
  echo "Error: $&done of 8 coupling paths measured"
end
.endc
.end
