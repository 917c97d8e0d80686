* ser_mux4: quarter-rate 4:1 output mux of the serialiser (CELSI, SKY130, ngspice)
*
* Function
*   out = q_k while window k is open, k = 0..3. Window k: phase k high and phase k+1 low.
*   With four 500 MHz phases of 50% duty 90 degrees apart, "phase k+1 low" is "phase k-1 high"
*   (ph_(k+1) and ph_(k-1) are complements), so window k = ph_k AND ph_(k-1):
*     window 0 = ph0 & ph270, window 1 = ph90 & ph0, window 2 = ph180 & ph90, window 3 = ph270 & ph180.
*   The launch edge of bit k is the rising edge of ph_k; the same instant is the falling edge of
*   ph_(k-2), which closes window k-1. Both edges come straight from the phase inputs, so no local
*   inverter sits between a phase edge and the window it opens or closes. This relies on the 50% duty
*   of the phases (lane plan, "Clocks from the bench"); a duty error of a phase moves the end of a window.
*   Output polarity: non-inverting (out = q_k).
*   Strobe replica: with q0 q1 q2 q3 = vdd vss vdd vss the output is a 1 GHz clock, high in windows 0 and 2.
*
* Topology (static CMOS, two stages from a phase edge to out)
*   stage 1: four NAND3, nk_b = NOT(ph_k & ph_(k-1) & q_k). NMOS stack from the output down: ph_k (the
*            launching input, next to the output), ph_(k-1), q_k (settled long before, next to vss, so the
*            inner stack nodes are already discharged when the window opens).
*   stage 2: NAND4 merge driving out directly: out = NOT(n0_b & n1_b & n2_b & n3_b) = q of the open window.
*            Its pull-down is four parallel branches of four in series, the inputs rotated from branch to
*            branch, so that each window's input sees the same stack (a plain NAND4 gave the bits 60 ps of
*            spread from their stack positions in the first cut). The four bits are the same circuit under a
*            rotation of the indices, so their delays are equal by construction.
*   At a window change the next NAND3 pulls down (fast, three in series of 5 um) while the previous one
*   pulls up (one PMOS of 4 um), so the two windows overlap by a few ps rather than leave a gap: a 1 1
*   sequence gives no glitch on out.
*
* Ports (in order): q0 q1 q2 q3 ph0 ph90 ph180 ph270 out vdd vss
*   q0..q3       in   CMOS data from ser_retime; q_k must be stable through window k
*   ph0..ph270   in   CMOS 500 MHz phases, 50% duty, 500 ps apart (the serialiser's last clock edges)
*   out          out  CMOS serial data at 2 Gb/s, non-inverting; load: sstl_drv input (8.7 fF measured, below)
*                     and cw_out; the output stage was sized for an estimated 30 fF (Sizes)
*   vdd vss           1.8 V +-5% (1.71 to 1.89 V); nfet bodies on vss, pfet bodies on vdd
*
* Node voltages: every node swings rail to rail (0 or vdd); there is no bias node.
* Branch currents: no static current path (leakage only). Supply current is dynamic:
*   I = sum(C_node * vdd * f_node). Hand estimate for the 1010 strobe pattern (the worst case):
*   out ~ 35 fF load + ~25 fF drains at 1 GHz, n0_b n2_b ~ 30 fF each at 1 GHz, the NAND3 of windows 1 and 3
*   stay high (q = 0) -> C*f ~ (60 + 60) fF * 1 GHz -> I ~ 120 fF * 1.8 V * 1 GHz ~ 0.22 mA.
*   The bench gives 0.26 mA at tt (phase-input charge comes from the bench and is not counted).
*
* Sizes (L = 0.15 um, the kit minimum, everywhere for speed; one finger each; junction areas by the lane
*   plan's rule ad = as = 0.29*W, pd = ps = 2*(W + 0.29))
*   Output stage first (it sets everything before it): C_out ~ 30 fF (sstl_drv, the estimate the stage was
*   sized for; the driver's input measures 8.7 fF, Bench results, so the stage drives about 34 fF in all
*   and has margin) + 5 fF (cw_out) + drains ~ 20 fF ~ 55 fF. For a 50% point in ~60 ps from one PMOS: t ~ 0.69 * R_p * C, R_p ~ 6 kohm*um / W
*   -> W_p ~ 0.69 * 6 kohm*um * 55 fF / 60 ps ~ 4 um; 8 um is used because the ss corner (slower, lower
*   vdd) must still leave eye; NAND4 pull-down: four branches of four 3 um devices in series, effective
*   width 4 * 3/4 = 3 um of NMOS ~ 7.5 um of PMOS at the kit's mobility ratio of about 2.5, so the rising
*   and falling 50% delays match (tt bench: 133 ps and 135 ps).
*   NAND4 input load: 4 x 3 um (NMOS) + 8 um (PMOS) = 20 um of gate ~ 30 fF per n_k_b node.
*   NAND3: three 5 um NMOS in series (effective 1.7 um) and 4 um PMOS; it drives ~30 fF at a fan-out of
*   about 2, and the pull-up of 4 um sets the falling-output delay equal to the rising one.
*   Phase input load: each phase drives two NAND3 inputs, 2 x (5 + 4) um ~ 27 fF of gate.
*   Data input load: each q_k drives one NAND3 input, 9 um ~ 14 fF.
*
* Headroom at the slow corner (ss, 1.71 V, 125 C): static gates, no bias; the four-high stack reaches vss
*   with no static current. Drive goes as (vdd - Vtn)^~1.3 with Vtn ~ 0.5 V hot at ss: (1.21/1.3)^1.3 ~ 0.9
*   of tt from supply, times the ss mobility and temperature loss: a delay growth of 1.2 to 1.5x is
*   expected; the bench gives 1.27x (133 ps -> 168 ps).
*
* Estimated wire load: cw_out on out (the route to sstl_drv), 5 fF.
*
* Bench results (schematic with estimated wire loads; load: the real next stage, sstl_drv with its
* ubump_pad and rx_term, 8.7 fF at out by the charge over an edge)
*   benches/blocks/ser_mux4_tb.spice, strobe replica pattern 1 0 1 0, 1 GHz out
*   (python3 -m celsi.ngspice benches/blocks/ser_mux4_tb.spice --header HEADER at each corner):
*     corner          phase->out rise / fall   out rise / fall (10-90%)  duty    supply current
*     tt_025C_1v80    117 / 124 ps             95 / 60 ps                50.7%   0.22 mA
*     ss_125C_1v71    151 / 158 ps             118 / 91 ps               50.7%   0.22 mA
*     ff_n40C_1v89     87 /  98 ps             75 / 42 ps                51.1%   0.22 mA
*   (with the earlier bench's 30 fF kit-inverter load: 133 / 135, 168 / 172, 100 / 106 ps; 50.2 .. 50.5 %)
*   benches/blocks/ser8_tb.spice (PRBS7 data): the same delays for each of the four bits within 1 ps.
*   Not run: mismatch, phase duty-cycle error, supply noise.
*
.subckt ser_mux4 q0 q1 q2 q3 ph0 ph90 ph180 ph270 out vdd vss
* stage 1: window NAND3 gates, nk_b = NOT(ph_k & ph_(k-1) & q_k); NMOS stack from the output down:
* ph_k (the launching input), ph_(k-1), q_k
* window 0: ph0 high and ph270 high
xn0a n0_b ph0 n0_x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn0b n0_x ph270 n0_y vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn0c n0_y q0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp0a n0_b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0b n0_b ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0c n0_b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* window 1: ph90 high and ph0 high
xn1a n1_b ph90 n1_x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1b n1_x ph0 n1_y vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1c n1_y q1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1a n1_b ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b n1_b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1c n1_b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* window 2: ph180 high and ph90 high
xn2a n2_b ph180 n2_x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2b n2_x ph90 n2_y vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2c n2_y q2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2a n2_b ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b n2_b ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2c n2_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* window 3: ph270 high and ph180 high
xn3a n3_b ph270 n3_x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3b n3_x ph180 n3_y vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3c n3_y q3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3a n3_b ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b n3_b ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3c n3_b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2: NAND4 merge into out. Four pull-down branches; branch r stacks n(r)_b, n(r+1)_b, n(r+2)_b, n(r+3)_b
* (indices mod 4) from out down, so that every window input sits once at every depth of the stack
xm0a out n0_b m0_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm0b m0_x n1_b m0_y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm0c m0_y n2_b m0_z vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm0d m0_z n3_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1a out n1_b m1_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1b m1_x n2_b m1_y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1c m1_y n3_b m1_z vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1d m1_z n0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2a out n2_b m2_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2b m2_x n3_b m2_y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2c m2_y n0_b m2_z vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2d m2_z n1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3a out n3_b m3_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3b m3_x n0_b m3_y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3c m3_y n1_b m3_z vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3d m3_z n2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpm0 out n0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm1 out n1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2 out n2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm3 out n3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load
cw_out out vss 5f
.ends ser_mux4
