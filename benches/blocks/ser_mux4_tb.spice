ser_mux4 bench: strobe replica pattern (q0..q3 = vdd vss vdd vss), 1 GHz clock out, loaded by sstl_drv
* What it shows: phase edge -> out 50% delay for the four windows, output rise and fall times (10-90%),
* output period and duty cycle, the load's input capacitance, the mux's average supply current.
* Load: the real next stage, sstl_drv (about 8.7 fF over a full-swing edge, drv_static), driving its
* ubump_pad and 100 ohm rx_term to vtt, on its own supply vdd_load.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/ser_mux4_tb.spice --header HEADER --out build/run/ser/CORNER

*** include
.include header.spice
.include cells/ser_mux4.spice
.include cells/sstl_drv.spice
.include cells/ubump_pad.spice
.include cells/rx_term.spice

*** options
.options method=gear reltol=1e-4

*** parameters
* t0: first ph0 rising edge (start of its 30 ps ramp); tr: clock edge; tph: 2 ns phase period
.param t0=1n tr=30p tph=2n

*** supplies: the mux on vdd_mux (its current is measured), the load on vdd_load
vmux  vdd_mux 0 {vdd}
vload vdd_load 0 {vdd}
vvtt vtt 0 {vtt}

*** clocks: four 500 MHz phases, 50% duty at the 50% points, 500 ps apart, each behind 50 ohm
vph0   ph0_s   0 pulse(0 {vdd} {t0}        {tr} {tr} {tph/2-tr} {tph})
vph90  ph90_s  0 pulse(0 {vdd} {t0+tph/4}   {tr} {tr} {tph/2-tr} {tph})
vph180 ph180_s 0 pulse(0 {vdd} {t0+tph/2}   {tr} {tr} {tph/2-tr} {tph})
vph270 ph270_s 0 pulse(0 {vdd} {t0+3*tph/4} {tr} {tr} {tph/2-tr} {tph})
rph0   ph0_s   ph0   50
rph90  ph90_s  ph90  50
rph180 ph180_s ph180 50
rph270 ph270_s ph270 50

*** DUT: the strobe replica, q0..q3 tied to 1 0 1 0
xdut vdd_mux 0 vdd_mux 0 ph0 ph90 ph180 ph270 out vdd_mux 0 ser_mux4

*** load: the next stage, sstl_drv (its input measured through the 0 V source vcin), driving a
* ubump_pad and rx_term to vtt as on the line's near end
vcin out load_in 0
xdrv load_in load_pad vdd_load 0 sstl_drv
xpad load_pad vdd_load 0 ubump_pad
xterm load_pad vtt rx_term

* ngspice lists the measurements twice; in the second listing the param rows (duty_pct, c_in) read
* 'failed'; the first listing holds the values.
*** analysis: 7 phase periods; measurements over the periods from t0 + 3*tph on
.tran 1p 15n

.meas tran t_ph0_out   trig v(ph0)   val='vdd/2' rise=1 td=7.0n targ v(out) val='vdd/2' rise=1 td=7.0n
.meas tran t_ph90_out  trig v(ph90)  val='vdd/2' rise=1 td=7.0n targ v(out) val='vdd/2' fall=1 td=7.5n
.meas tran t_ph180_out trig v(ph180) val='vdd/2' rise=1 td=7.0n targ v(out) val='vdd/2' rise=1 td=8.0n
.meas tran t_ph270_out trig v(ph270) val='vdd/2' rise=1 td=7.0n targ v(out) val='vdd/2' fall=1 td=8.5n
* output edges, 10% to 90%
.meas tran t_rise trig v(out) val='0.1*vdd' rise=6 targ v(out) val='0.9*vdd' rise=6
.meas tran t_fall trig v(out) val='0.9*vdd' fall=6 targ v(out) val='0.1*vdd' fall=6
* period over two cycles, high time, duty cycle
.meas tran t_two_periods trig v(out) val='vdd/2' rise=6 targ v(out) val='vdd/2' rise=8
.meas tran t_high trig v(out) val='vdd/2' rise=6 targ v(out) val='vdd/2' fall=6
.meas tran duty_pct param='200*t_high/t_two_periods'
* load input capacitance: charge into the load gate over one rising edge, divided by vdd
.meas tran q_in integ i(vcin) from=7.0n to=7.45n
.meas tran c_in param='q_in/vdd'
* mux supply current, average over four whole phase periods (8 ns)
.meas tran i_mux avg i(vmux) from=7n to=15n

.control
run
wrdata ser_mux4_tb.dat v(ph0) v(ph90) v(ph180) v(ph270) v(out)
.endc
.end
