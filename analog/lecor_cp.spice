* lecor_cp: current-steering charge pump
* cp_en = 0 steers the source and the sink to a dummy node that a unity-gain buffer holds at vctrl.
* steering drive gates
.subckt lecor_cp_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_cp_inv

.subckt lecor_cp_nand2 a b y vdd vss wn=1.68 wp=1.68
XMN1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_cp_nand2

.subckt lecor_cp_nor2 a b y vdd vss wn=0.84 wp=3.36
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_cp_nor2

* transmission gate for the static bias switches (gate-switched mirror fingers)
.subckt lecor_cp_tg a b en enb vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lecor_cp_tg

* five-transistor ota, out rises with inp
.subckt lecor_cp_ota inp inn out nb vdd vss
* input pair W/L = 8/0.5: weak inversion at 3 uA a side, gm 63 uS at tt; the tail's drain is vdd/2 - Vgs, and
* Vgs (0.645 V at tt) sits 42 mV under a 4/0.5 pair's at 3.6 uA; wider still loads x and y and costs loop 2 margin
* (16/0.5 with the whole diode current: 57 deg at tt)
XM1 a inp t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 out inn t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS mirror load, L = 1 for output resistance (gain about 40 dB); low-Vt (|Vgs| about 0.65 V, against 1.15 V
* for pfet_01v8) keeps the input pair saturated
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 3/4 of the bias diode (24/2 against 32/2), 5.9 uA at tt. W/L = 12 for Vdsat 0.05 to 0.1 V under a drain of
* only 0.16 V at ss, -40 C, 1.71 V: Vds - Vdsat about 0.1 V or more at every corner (a 2/2 tail sat in triode at
* nearly all of them). 3/4 holds the pair's gm, and so both loops' crossings and margins, near the 2/2 tail's:
* the whole diode current gave loop 2 57 deg at ff_cold against 60
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends lecor_cp_ota

.subckt lecor_cp vdd vss up upb dn dnb cp_en pre cp_code0 cp_code1 vctrl

* amplifier bias: 134 k into a diode, 8.2 uA at tt; the diode is 32/2 for the OTA tails cut from it (3/4 of it),
* its Vgs 0.59 V at tt, 0.23 V under a 2/2 diode's, so the resistor is longer by that drop to hold the current
XRb vdd nb vss sky130_fd_pr__res_high_po_0p35 l=146
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS bias for the buffer's PMOS pair: a 1x NMOS copy into a PMOS diode
XMb2 pb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMb3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* v_mid = vdd/2, filtered by 1 pF
XRm1 vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=100
XRm2 vmid vss vss sky130_fd_pr__res_high_po_0p35 l=100
XCm vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference current: OTA1 holds x at V_mid across R_rep, 30 uA at tt
* Icp x R = (vdd/2) x ratio x 8/15 follows the supply only, 4.8 V at ratio 10 (cp_code 01, 300 uA).
XA1 x vmid pg nb vdd vss lecor_cp_ota
* Mref: 4 fingers of the UP source unit (W = 30, L = 2: Vov about 0.2 V at 7.5 uA a finger)
XMref x pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=4 mult=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* R_rep: 15 units in series (30 k), the filter's R is 8 of the same unit
XRr1 x r1 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr4 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr5 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr6 r5 r6 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr7 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr8 r7 r8 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr9 r8 r9 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr10 r9 r10 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr11 r10 r11 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr12 r11 r12 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr13 r12 r13 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr14 r13 r14 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRr15 r14 vss vss sky130_fd_pr__res_high_po_1p41 l=7.46
* OTA1 compensation: the up source gates on pg (30 pF at code 11) are the dominant pole, 2 pF more holds it at
* code 00 (loop 1: 75 deg or more at every code and corner, cpbias bench)
XCpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* nmos reference: OTA2 holds Mnref's drain at V_mid, so both mirrors match at vctrl = V_mid
* Long devices keep the drift with vctrl inside the 5 % up/dn match from 0.35 V to vdd - 0.35 V, where there is
* no headroom for a cascode.
* Mp2: 8 fingers, twice Mref (60 uA at tt): the pair's noise, most of the output floor, reaches the sinks at half
* the ratio (fingers / 8), half its power; 30 uA more from the supply
XMp2 y pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=8 mult=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Mnref: 8 fingers of the DN sink unit (W = 9, L = 3: Vov about 0.2 V at 7.5 uA a finger)
XMnref y ng vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 m=8 mult=8 ad=2.61 as=2.61 pd=18.58 ps=18.58
XA2 y vmid ng nb vdd vss lecor_cp_ota
XCng ng vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* loop 2 zero: y alone is the pair's ro, a second pole near 4 MHz under the 30 MHz crossing (no margin: code 00
* oscillated). Rz holds y at 15 k above 2.6 MHz (the zero with Cz), so loop 2 crosses at 7 to 24 MHz on the ng
* pole alone, 60 deg or more; Cz blocks dc, so no current flows while y sits at V_mid. A larger Rz moves the
* crossing up into the y and OTA poles, a smaller one puts more of OTA2's noise on the output
XRz y yz vss sky130_fd_pr__res_high_po_0p35 l=14.5
* Cz: 4 pF MIM, the zero well under the crossing
XCz yz vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* code decoding
Xic0 cp_code0 c0b vdd vss lecor_cp_inv
Xic1 cp_code1 c1b vdd vss lecor_cp_inv
Xic01 cp_code0 cp_code1 c01b vdd vss lecor_cp_nand2 wn=0.42 wp=0.42
Xic01i c01b c01 vdd vss lecor_cp_inv

* up source: 32 fingers always, 8 with code0, 18 with code1, 4 with both (240/300/375/465 uA)
XMu0 nu pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=32 mult=32 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMu1 nu pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=8 mult=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMu2 nu pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=18 mult=18 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMu3 nu pg01 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=4 mult=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* finger-group gates: to pg when selected, else to vdd (off)
Xtu0 pg pg0 cp_code0 c0b vdd vss lecor_cp_tg
XMtu0 pg0 cp_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtu1 pg pg1 cp_code1 c1b vdd vss lecor_cp_tg
XMtu1 pg1 cp_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtu01 pg pg01 c01 c01b vdd vss lecor_cp_tg
XMtu01 pg01 c01 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dn sink, the same finger groups
XMd0 nd ng vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 m=32 mult=32 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMd1 nd ng0 vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 m=8 mult=8 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMd2 nd ng1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 m=18 mult=18 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMd3 nd ng01 vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 m=4 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xtd0 ng ng0 cp_code0 c0b vdd vss lecor_cp_tg
XMtd0 ng0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtd1 ng ng1 cp_code1 c1b vdd vss lecor_cp_tg
XMtd1 ng1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtd01 ng ng01 c01 c01b vdd vss lecor_cp_tg
XMtd01 ng01 c01b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering drive: one gate level for each switch, so the four switch gates move together
Xien cp_en cpenb vdd vss lecor_cp_inv
* UP to vctrl (PMOS, on low) = nand(up, cp_en); UP to dummy = nor(upb, cpenb): on while up = 0 or cp_en = 0
Xgu1 up cp_en gupv vdd vss lecor_cp_nand2
Xgu2 upb cpenb gupd vdd vss lecor_cp_nor2
* DN to vctrl (NMOS, on high) = nor(dnb, cpenb); DN to dummy = nand(dn, cp_en)
Xgd1 dnb cpenb gdnv vdd vss lecor_cp_nor2
Xgd2 dn cp_en gdnd vdd vss lecor_cp_nand2

* switches, minimum L for speed
* The pmos drops 0.25 V at 300 uA mid-window and saturates towards the window top, where it acts as the up
* source's cascode and leaves the source 0.3 V. The nmos does the same towards the window bottom.
XMsu1 vctrl gupv nu vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsu2 dum gupd nu vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsd1 vctrl gdnv nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsd2 dum gdnd nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummy buffer: complementary input pairs in parallel (50 uA tails), so dum follows vctrl over the whole window
* It absorbs up to 10 uA of up-dn difference and follows vctrl within +45 mV at 0.4 V and -18 mV at 1.4 V (tt).
* NMOS pair, low-Vt, with low-Vt PMOS loads: works for vctrl from about 0.75 V to the top of the window
XMbn1 an vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbn2 dum dum tn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbn3 an an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbn4 dum an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS tail: 5x the bias diode
XMbn5 tn nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 m=5 mult=5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS pair, low-Vt (pfet_01v8 needs |Vgs| 1.15 V): works for vctrl from the bottom of the window to about 0.95 V
XMbp1 ap vctrl tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMbp2 dum dum tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMbp3 ap ap vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbp4 dum ap vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS tail: the PMOS bias diode is 4/2 at 10 uA, so 5x of it
XMbp5 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy node reservoir: 2 pF MIM holds dum through a steered pulse (0.15 V/ns at 300 uA)
XCd dum vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* preset: pre = 1 ties vctrl to 6/14 of vdd (0.76 V at tt) through 8 + 6 units, 6.9 k from vctrl
* 6/14 is the centre of the tuning curves' steep part at tt, where vdd/2 sat above it. The centre moves with
* the varactors' threshold to 0.33 vdd at ss_hot and 0.50 vdd at ff_cold.
Xipre pre preb vdd vss lecor_cp_inv
XMpp pu preb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp1 pu p1 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp3 p2 p3 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp4 p3 p4 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp5 p4 p5 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp6 p5 p6 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp7 p6 p7 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp8 p7 vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp9 vctrl p9 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp10 p9 p10 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp11 p10 p11 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp12 p11 p12 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp13 p12 p13 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XRp14 p13 pdn vss sky130_fd_pr__res_high_po_1p41 l=7.46
XMpn pdn pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimate: the switch nodes and vctrl run about 100 um inside the cell
Cwnu nu vss 10f
Cwnd nd vss 10f
Cwv vctrl vss 10f
.ends lecor_cp
