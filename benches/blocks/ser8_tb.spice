ser8 bench: PRBS7 words through the 8:1 serialiser, self-checked bit by bit, loaded by sstl_drv
* What it checks: the serial output equals d0 first ... d7 last for each of 20 words (160 bits), by
*   sampling out in the middle of every bit (control section), and the supply current at 2 Gb/s. It also
*   writes ser8_tb.dat (phases, clk250, out, q0..q3, and the half register's clock and inputs), from which
*   the phase edge -> out delays, edge times, latency and retime margins in the cell headers were read;
*   the project has no measurement script for that file yet. Cost: about 200 s of one core per corner.
* Stimulus (lane plan, "Clocks from the bench"): clk250 and ph0..ph270 with 30 ps edges behind 50 ohm,
*   t0 = 1 ns (first clk250 and ph0 rising edges); word n (n = 0..19) launched at t0 + 4n + 0.3 ns
*   through 200 ohm with 50 ps edges. The words are the first 160 bits of PRBS7 (x^7 + x^6 + 1, shift
*   register seeded with seven ones, output bit = new feedback bit), word n = bits 8n..8n+7, d0 = bit 8n.
*   Before word 0 every input is 0.
* Expected timing: word n is captured by the clk250 edge at t0 + 4(n+1) and its d0 goes out in window 0
*   of the ph0 period that starts at t0 + 4n + 6 ns; bit i of word n is sampled at t0 + 4n + 6 + 0.5i + 0.38 ns.
* Load: the real next stage, sstl_drv (about 8.7 fF over a full-swing edge), driving its ubump_pad and
*   rx_term to vtt; it runs on its own supply so that the serialiser's current is measured alone.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/ser8_tb.spice --header HEADER --out build/run/ser/CORNER
* Prints: bits_checked, bit_errors, i_ser (average supply current over 16 words at 2 Gb/s), i_op_ua (the
*   supply current at the operating point, every input low), cin_clk250_ff, cin_ph0_ff, cin_d0_ff (charge
*   through the pin's 50 or 200 ohm over one rising edge, over the swing; clk250 and d0 load ser_retime
*   only, ph0 loads ser_retime and ser_mux4).

*** include
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/dff_tspc.spice
.include cells/ser_retime.spice
.include cells/ser_mux4.spice
.include cells/ser8.spice
.include cells/sstl_drv.spice
.include cells/ubump_pad.spice
.include cells/rx_term.spice

*** options
.options method=gear reltol=1e-4 klu

*** parameters
.param t0=1n tr=30p tph=2n

*** supplies: the serialiser on vdd (its current is measured), the load on vdd_load
vser  vdd 0 {vdd}
vload vdd_load 0 {vdd}
vvtt vtt 0 {vtt}

*** clocks behind 50 ohm
vclk  clk250_s 0 pulse(0 {vdd} {t0} {tr} {tr} {tph-tr} {2*tph})
vph0   ph0_s   0 pulse(0 {vdd} {t0}          {tr} {tr} {tph/2-tr} {tph})
vph90  ph90_s  0 pulse(0 {vdd} {t0+tph/4}   {tr} {tr} {tph/2-tr} {tph})
vph180 ph180_s 0 pulse(0 {vdd} {t0+tph/2}   {tr} {tr} {tph/2-tr} {tph})
vph270 ph270_s 0 pulse(0 {vdd} {t0+3*tph/4} {tr} {tr} {tph/2-tr} {tph})
rclk   clk250_s clk250 50
rph0   ph0_s   ph0   50
rph90  ph90_s  ph90  50
rph180 ph180_s ph180 50
rph270 ph270_s ph270 50

*** data words (PRBS7), launched 0.3 ns after clk250 rises, 50 ps edges, behind 200 ohm
vd0 d0_s 0 pwl(0n {0} 13.3n {0} 13.35n {vdd} 17.3n {vdd} 17.35n {0} 21.3n {0} 21.35n {vdd} 
+ 25.3n {vdd} 25.35n {0} 37.3n {0} 37.35n {vdd} 53.3n {vdd} 53.35n {0} 61.3n {0} 61.35n {vdd} 
+ 65.3n {vdd} 65.35n {0} 77.3n {0} 77.35n {vdd})
rd0 d0_s d0 200
vd1 d1_s 0 pwl(0n {0} 13.3n {0} 13.35n {vdd} 17.3n {vdd} 17.35n {0} 21.3n {0} 21.35n {vdd} 
+ 29.3n {vdd} 29.35n {0} 37.3n {0} 37.35n {vdd} 49.3n {vdd} 49.35n {0} 53.3n {0} 53.35n {vdd} 
+ 57.3n {vdd} 57.35n {0} 61.3n {0} 61.35n {vdd} 65.3n {vdd} 65.35n {0} 73.3n {0} 73.35n {vdd})
rd1 d1_s d1 200
vd2 d2_s 0 pwl(0n {0} 9.3n {0} 9.35n {vdd} 29.3n {vdd} 29.35n {0} 33.3n {0} 33.35n {vdd} 37.3n {vdd} 
+ 37.35n {0} 53.3n {0} 53.35n {vdd} 65.3n {vdd} 65.35n {0} 77.3n {0} 77.35n {vdd})
rd2 d2_s d2 200
vd3 d3_s 0 pwl(0n {0} 13.3n {0} 13.35n {vdd} 17.3n {vdd} 17.35n {0} 25.3n {0} 25.35n {vdd} 
+ 29.3n {vdd} 29.35n {0} 37.3n {0} 37.35n {vdd} 45.3n {vdd} 45.35n {0} 49.3n {0} 49.35n {vdd} 
+ 57.3n {vdd} 57.35n {0} 61.3n {0} 61.35n {vdd} 65.3n {vdd} 65.35n {0} 69.3n {0} 69.35n {vdd} 
+ 77.3n {vdd} 77.35n {0})
rd3 d3_s d3 200
vd4 d4_s 0 pwl(0n {0} 5.3n {0} 5.35n {vdd} 13.3n {vdd} 13.35n {0} 17.3n {0} 17.35n {vdd} 33.3n {vdd} 
+ 33.35n {0} 37.3n {0} 37.35n {vdd} 45.3n {vdd} 45.35n {0} 57.3n {0} 57.35n {vdd} 65.3n {vdd} 
+ 65.35n {0} 69.3n {0} 69.35n {vdd} 73.3n {vdd} 73.35n {0})
rd4 d4_s d4 200
vd5 d5_s 0 pwl(0n {0} 5.3n {0} 5.35n {vdd} 9.3n {vdd} 9.35n {0} 17.3n {0} 17.35n {vdd} 21.3n {vdd} 
+ 21.35n {0} 25.3n {0} 25.35n {vdd} 37.3n {vdd} 37.35n {0} 41.3n {0} 41.35n {vdd} 53.3n {vdd} 
+ 53.35n {0} 61.3n {0} 61.35n {vdd} 69.3n {vdd} 69.35n {0} 77.3n {0} 77.35n {vdd})
rd5 d5_s d5 200
vd6 d6_s 0 pwl(0n {0} 1.3n {0} 1.35n {vdd} 5.3n {vdd} 5.35n {0} 13.3n {0} 13.35n {vdd} 17.3n {vdd} 
+ 17.35n {0} 21.3n {0} 21.35n {vdd} 25.3n {vdd} 25.35n {0} 29.3n {0} 29.35n {vdd} 33.3n {vdd} 
+ 33.35n {0} 37.3n {0} 37.35n {vdd} 65.3n {vdd} 65.35n {0})
rd6 d6_s d6 200
vd7 d7_s 0 pwl(0n {0} 25.3n {0} 25.35n {vdd} 29.3n {vdd} 29.35n {0} 49.3n {0} 49.35n {vdd} 
+ 57.3n {vdd} 57.35n {0} 73.3n {0} 73.35n {vdd} 77.3n {vdd} 77.35n {0})
rd7 d7_s d7 200

*** DUT
xdut d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 ph90 ph180 ph270 out vdd 0 ser8

*** load: the next stage, sstl_drv, driving a ubump_pad and rx_term to vtt as on the line's near end
xdrv out load_pad vdd_load 0 sstl_drv
xpad load_pad vdd_load 0 ubump_pad
xterm load_pad vtt rx_term

*** analysis: 20 words and the pipeline's 6 ns
.tran 2p 87.5n 0 5p

* supply current over 16 whole words (64 ns) from word 2 on, at 2 Gb/s
.meas tran i_ser avg i(vser) from=15n to=79n

.control
run
compose e0 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
compose e1 values 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose e2 values 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
compose e3 values 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
compose e4 values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let half = mean(v(vdd))/2
let nbits = 160
let errors = 0
let k = 0
let tfirst = 1n + 6n + 0.38n
let j = 0
while j < length(e0)
  let ts = tfirst + (k * 0.5n)
  meas tran vs find v(out) at=$&ts
  let got = vs gt half
  if got ne e0[j]
    let errors = errors + 1
    echo "bit error at bit $&k, t = $&ts"
  end
  let j = j + 1
  let k = k + 1
end
let j = 0
while j < length(e1)
  let ts = tfirst + (k * 0.5n)
  meas tran vs find v(out) at=$&ts
  let got = vs gt half
  if got ne e1[j]
    let errors = errors + 1
    echo "bit error at bit $&k, t = $&ts"
  end
  let j = j + 1
  let k = k + 1
end
let j = 0
while j < length(e2)
  let ts = tfirst + (k * 0.5n)
  meas tran vs find v(out) at=$&ts
  let got = vs gt half
  if got ne e2[j]
    let errors = errors + 1
    echo "bit error at bit $&k, t = $&ts"
  end
  let j = j + 1
  let k = k + 1
end
let j = 0
while j < length(e3)
  let ts = tfirst + (k * 0.5n)
  meas tran vs find v(out) at=$&ts
  let got = vs gt half
  if got ne e3[j]
    let errors = errors + 1
    echo "bit error at bit $&k, t = $&ts"
  end
  let j = j + 1
  let k = k + 1
end
let j = 0
while j < length(e4)
  let ts = tfirst + (k * 0.5n)
  meas tran vs find v(out) at=$&ts
  let got = vs gt half
  if got ne e4[j]
    let errors = errors + 1
    echo "bit error at bit $&k, t = $&ts"
  end
  let j = j + 1
  let k = k + 1
end
echo "bits_checked = $&k"
echo "bit_errors = $&errors"
let i_op_ua = -1e6*i(vser)[0]
meas tran qclk integ i(vclk) from=40.9n to=41.4n
meas tran qph0 integ i(vph0) from=40.9n to=41.4n
meas tran qd0 integ i(vd0) from=13.25n to=13.75n
let vs = v(vdd)[0]
let cin_clk250_ff = -1e15*qclk/vs
let cin_ph0_ff = -1e15*qph0/vs
let cin_d0_ff = -1e15*qd0/vs
print i_op_ua cin_clk250_ff cin_ph0_ff cin_d0_ff
wrdata ser8_tb.dat v(ph0) v(ph90) v(ph180) v(ph270) v(clk250) v(out) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(d0) v(xdut.xretime.ph0_b) v(xdut.xretime.hs0) v(xdut.xretime.hs1) v(xdut.xretime.hs2) v(xdut.xretime.hs3) v(xdut.xretime.w0)
.endc
.end
