* behav_vcodiv: behavioural oscillator and divide-by-32 for benches, never part of the IP
* vctrl is only sensed, and the divider's clock-to-output delay is not modelled.
.subckt behav_vcodiv vctrl div vdd vss f0=3.2e9 v0=0.9 kvco=75e6 k2=0 ndiv=32 ph0=0 g=2e7
* The divided phase is a quadrature pair rotating at f_osc / ndiv with a slow amplitude hold g, so no state
* grows without bound. Trapezoidal integration keeps the phase to ppm at 10 ps steps.
* state in volts on 1 pF
Cx qx vss 1e-12
Cy qy vss 1e-12
Bx vss qx i = 1e-12 * ( -{6.283185307/ndiv} * ({f0} + {kvco}*(v(vctrl,vss)-{v0}) + {k2}*(v(vctrl,vss)-{v0})**2) * v(qy,vss)
+ + {g} * (1 - v(qx,vss)**2 - v(qy,vss)**2) * v(qx,vss) )
By vss qy i = 1e-12 * ( {6.283185307/ndiv} * ({f0} + {kvco}*(v(vctrl,vss)-{v0}) + {k2}*(v(vctrl,vss)-{v0})**2) * v(qx,vss)
+ + {g} * (1 - v(qx,vss)**2 - v(qy,vss)**2) * v(qy,vss) )
* start: a 100 ps kick to (cos ph0, sin ph0), so the first rising edge comes (180 - ph0)/360 of a period later
Ikx vss qx pwl(0 0 10p {1e-12*cos(ph0*3.14159265/180)/100e-12} 100p {1e-12*cos(ph0*3.14159265/180)/100e-12} 110p 0)
Iky vss qy pwl(0 0 10p {1e-12*sin(ph0*3.14159265/180)/100e-12} 100p {1e-12*sin(ph0*3.14159265/180)/100e-12} 110p 0)
* squaring: the raw clock is high while qy < 0 (phase 180 to 360); its rising edge is qy falling through zero
Bsq sq vss v = 0.5 * v(vdd,vss) * (1 + tanh(-20 * v(qy,vss)))
* two kit inverters give real edges (the divider's output stage)
XM1 sqb sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 sqb sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 div sqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 div sqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends behav_vcodiv

* the same pair with its frequency from node fghz (GHz as a voltage), driven by a measured tuning curve
* It has no kick. The deck starts the pair by .ic on qx and qy, so div starts at its level with no false edge.
.subckt behav_vcodiv_curve fghz div vdd vss ndiv=32 g=2e7
Cx qx vss 1e-12
Cy qy vss 1e-12
Bx vss qx i = 1e-12 * ( -{6.283185307e9/ndiv} * v(fghz,vss) * v(qy,vss)
+ + {g} * (1 - v(qx,vss)**2 - v(qy,vss)**2) * v(qx,vss) )
By vss qy i = 1e-12 * ( {6.283185307e9/ndiv} * v(fghz,vss) * v(qx,vss)
+ + {g} * (1 - v(qx,vss)**2 - v(qy,vss)**2) * v(qy,vss) )
Bsq sq vss v = 0.5 * v(vdd,vss) * (1 + tanh(-20 * v(qy,vss)))
XM1 sqb sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 sqb sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 div sqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 div sqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends behav_vcodiv_curve
