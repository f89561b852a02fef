* lecor_dload: a copy of ck0's load, for each of the other seven phases
* It copies the divider's first TSPC stage and one sampler input, device for device: a change to lecor_div's
* XT1 and XB1 or to lecor_sampler's XI0 and XA0 must be made here too.
.subckt lecor_dload vdd vss ck
* divider's first stage
* It runs free, so its drains switch as in the divider and the Miller part of the load matches too.
XM1 a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as lecor_div_tspc XM1
XM2 n1 ck a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock gate, as XM2
XM3 n1 qb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM3
XMR n1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset device held off: its drain load on n1 as in the divider
XM4 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock gate, as XM4
XM5 n2 n1 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM5
XM6 b2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate, as XM6
XM7 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM7
XM8 qb ck c3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate, as XM8
XM9 c3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM9
XB1A qbb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as lecor_div XB1A, the load on qb
XB1B qbb qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ as lecor_div XB1B
* sampler input
XI0A c0b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as lecor_sampler XI0A
XI0B c0b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as lecor_sampler XI0B
XA0A c0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as lecor_sampler XA0A, the load on c0b
XA0B c0 c0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as lecor_sampler XA0B
.ends lecor_dload
