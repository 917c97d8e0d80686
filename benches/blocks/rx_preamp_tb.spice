rx_preamp bench: operating point at the DAC's extremes, low-frequency gain, input capacitance, 2 Gb/s swing
* What it shows: the preamp's output common mode and tail current, the bias current; the tail at the
* DAC's extremes: xlo (vref from the real vref_dac6 at code 0, the pad at the line's low level) and xhi
* (a second vref_dac6 at code 63, the pad at the line's high level), each against its tail's Vdsat and
* the tail current at balance (the DUT with pad and vref at vtt); the low-frequency differential gain;
* the AC input capacitance at the pad pin and at the vref pin; and the differential output swing for a
* 450 mVpp, 2 Gb/s PRBS7 pattern at the pad. No bandwidth: the preamp's bandwidth is the pole that
* the link model fits with its slicers clocked (benches/model/pa_fit.spice, run by the blocks bench);
* an AC -3 dB point here would be taken with the slicers frozen at one clock level.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/rx_preamp_tb.spice --header HEADER --out build/run/rx/pa_CORNER

*** include
.include header.spice
.include cells/rx_bias.spice
.include cells/rx_preamp.spice
.include cells/rx_sa.spice
.include cells/vref_dac6.spice

*** options
.options method=gear reltol=1e-4

*** parameters: pad levels (VTT +- 225 mV), bench clock edge, bit start t0
.param vhi={vtt+0.225} vlo={vtt-0.225} tr=40p t0=2n

*** supplies: the DUT preamp on vdd_pa (its current is measured), bias and other loads on vdd_b
vpa vdd_pa 0 {vdd}
vb  vdd_b 0 {vdd}
vtts vtt 0 {vtt}

*** bias: rx_bias with its real load, the DUT's tail and eight more preamp tails (xlo, xhi and six)
xbias nbias vdd_b 0 rx_bias
xd3 vtt vtt nbias d3p d3n vdd_b 0 rx_preamp
xd4 vtt vtt nbias d4p d4n vdd_b 0 rx_preamp
xd5 vtt vtt nbias d5p d5n vdd_b 0 rx_preamp
xd6 vtt vtt nbias d6p d6n vdd_b 0 rx_preamp
xd7 vtt vtt nbias d7p d7n vdd_b 0 rx_preamp

*** the DAC's extremes (op only): each preamp loaded by two slicers in reset (clocks held low through
* 50 ohm). The pad is the line's Thevenin source, 75 ohm from an EMF of 0.75 vtt (low: sstl_drv's
* 300 ohm to vss against rx_term's 100 ohm to vtt) or vdd/4 + 0.75 vtt (high), onto the 120 fF pad
* capacitor; vref is the real vref_dac6's output, code inputs from stiff bench levels through 1 kohm.
vlo slo 0 {0.75*vtt}
rlo slo padlo 75
xclo padlo 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
vhi shi 0 {vdd/4 + 0.75*vtt}
rhi shi padhi 75
xchi padhi 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
vcode1 scode1 0 {vdd}
rl0 0 lc0 1k
rl1 0 lc1 1k
rl2 0 lc2 1k
rl3 0 lc3 1k
rl4 0 lc4 1k
rl5 0 lc5 1k
xdaclo lc0 lc1 lc2 lc3 lc4 lc5 vreflo vdd_b 0 vref_dac6
rh0 scode1 hc0 1k
rh1 scode1 hc1 1k
rh2 scode1 hc2 1k
rh3 scode1 hc3 1k
rh4 scode1 hc4 1k
rh5 scode1 hc5 1k
xdachi hc0 hc1 hc2 hc3 hc4 hc5 vrefhi vdd_b 0 vref_dac6
xlo padlo vreflo nbias lop lon vdd_b 0 rx_preamp
xhi padhi vrefhi nbias hip hin vdd_b 0 rx_preamp
rckr 0 ckr 50
xsalo1 lop lon ckr slo1p slo1n vdd_b 0 rx_sa
xsalo2 lop lon ckr slo2p slo2n vdd_b 0 rx_sa
xsahi1 hip hin ckr shi1p shi1n vdd_b 0 rx_sa
xsahi2 hip hin ckr shi2p shi2n vdd_b 0 rx_sa

*** pad: bench source (the Thevenin of the 300 ohm driver and 100 ohm termination) through
* 75 ohm onto the pad's capacitance; PRBS7 (x^7 + x^6 + 1, seed all ones), first 40 bits
* 1111111000000100000110000101000111100100, bit k from t0 + k*500 ps, 80 ps linear edges
vsrc src 0 pwl(
+ 0.000n {vhi} 5.460n {vhi} 5.540n {vlo} 8.460n {vlo} 8.540n {vhi} 8.960n {vhi} 9.040n {vlo}
+ 11.460n {vlo} 11.540n {vhi} 12.460n {vhi} 12.540n {vlo} 14.460n {vlo} 14.540n {vhi} 14.960n {vhi}
+ 15.040n {vlo} 15.460n {vlo} 15.540n {vhi} 15.960n {vhi} 16.040n {vlo} 17.460n {vlo} 17.540n {vhi}
+ 19.460n {vhi} 19.540n {vlo} 20.460n {vlo} 20.540n {vhi} 20.960n {vhi} 21.040n {vlo} )
* series source: 0 V in transient; +225 mV (pad at vtt) and the AC drive for op and ac
vdcp src src2 0 ac 1
rsrc src2 pad 75
* the pad's 120 fF as a kit MIM capacitor (2 fF/um2 over (w + 0.15) x (l + 0.15): w = l = 7.6 um);
* the project's ubump_pad, diodes included, made the gear integrator's step collapse at -40 C
* (about 25 iterations a time point on a quiet circuit), and the trapezoidal integrator stopped
* with "timestep too small" on a clock edge at 25 C
xcpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* 0 V ammeter into the preamp's inp gate
vip pad inp_g 0

*** vref: bench divider (vdd/2) through 1 kohm, a 0 V ammeter into the inn gate
rdv1 vdd_b vdiv 10k
rdv2 vdiv 0 10k
vdcn vdiv vdiv2 0 ac 0
rvref vdiv2 vref 1k
vin vref inn_g 0

*** DUT
xdut inp_g inn_g nbias outp outn vdd_pa 0 rx_preamp

*** load: the two real slicers, clocked by complementary 1 GHz bench clocks through 50 ohm
* (clk_o is clk_e's pulse inverted: both share their breakpoints exactly)
vcke cke_s 0 pulse(0 {vdd} {t0+0.25n-tr/2} {tr} {tr} {0.5n-tr} 1n)
vcko cko_s 0 pulse({vdd} 0 {t0+0.25n-tr/2} {tr} {tr} {0.5n-tr} 1n)
rcke cke_s clk_e 50
rcko cko_s clk_o 50
xsae outp outn clk_e sep sen vdd_b 0 rx_sa
xsao outp outn clk_o sop son vdd_b 0 rx_sa

*** slicer O evaluates from t = 0: its outputs start decided (released at t = 0)
.ic v(sop)={vdd} v(son)=0

.control
set wr_singlescale
alter vdcp dc=0.225
op
let i_pa = -i(vpa)
print v(nbias) v(outp) v(outn) v(xdut.tail) i_pa
echo "cm_out_v = $&v(outp)"
echo "nbias_v = $&v(nbias)"
echo "tail_v = $&v(xdut.tail)"
echo "i_preamp_a = $&i_pa"
* the tail at the DAC's extremes against the DUT's (balance) and against its own Vdsat
let itn = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
let ilo = @m.xlo.xmt.msky130_fd_pr__nfet_01v8[id]
let ihi = @m.xhi.xmt.msky130_fd_pr__nfet_01v8[id]
let vsatn = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vsatlo = @m.xlo.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vsathi = @m.xhi.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let rlo = ilo / itn
let rhi = ihi / itn
echo "tail_nominal_a = $&itn"
echo "tail_vdsat_v = $&vsatn"
echo "lo_vref_v = $&v(vreflo)"
echo "lo_pad_v = $&v(padlo)"
echo "lo_tail_node_v = $&v(xlo.tail)"
echo "lo_tail_vdsat_v = $&vsatlo"
echo "lo_tail_a = $&ilo"
echo "lo_tail_ratio = $&rlo"
echo "hi_vref_v = $&v(vrefhi)"
echo "hi_pad_v = $&v(padhi)"
echo "hi_tail_node_v = $&v(xhi.tail)"
echo "hi_tail_vdsat_v = $&vsathi"
echo "hi_tail_a = $&ihi"
echo "hi_tail_ratio = $&rhi"
* the on side of the pair at the high extreme (xm1, gate on the pad): drain - source against its Vdsat
let vdshi = @m.xhi.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vsat1hi = @m.xhi.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "hi_pair_vds_v = $&vdshi"
echo "hi_pair_vdsat_v = $&vsat1hi"
ac dec 10 1e6 1e7
let gdiff = vdb(outp,outn)
meas ac gain_db find gdiff at=1e6
* input capacitance at the pad pin: Im(I) / (2 pi f V) at 1 GHz; the pad node sits behind 75 ohm
ac lin 3 0.9e9 1.1e9
let yin = i(vip)/v(inp_g)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_pad_f find cin at=1e9
alter vdcp acmag=0
alter vdcn acmag=1
ac lin 3 0.9e9 1.1e9
let yinn = i(vin)/v(inn_g)
let cinn = imag(yinn)/(2*pi*frequency)
meas ac cin_vref_pin_f find cinn at=1e9
alter vdcp dc=0
tran 1p 22.5n
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=4n to=22.5n
meas tran vd_min min vd from=4n to=22.5n
let vdpp = vd_max - vd_min
echo "swing_diff_pp_v = $&vdpp"
* isolated bits: the single 1 at bit 13 (t0 + 6.5 ns) and the single 0 at bit 23 (t0 + 11.5 ns)
meas tran vd_iso1 max vd from=8.5n to=9.3n
meas tran vd_iso0 min vd from=14.0n to=14.6n
meas tran cm_tran avg v(outp) from=4n to=22n
* pad 50% (vtt) to differential zero crossing, falling edge at bit 7 and rising edge at bit 13
let vmid = v(vtt)[0]
meas tran t_pa_fall trig v(pad) val=$&vmid fall=1 targ vd val=0 fall=1
meas tran t_pa_rise trig v(pad) val=$&vmid rise=1 td=8n targ vd val=0 rise=1 td=8n
meas tran i_pa_avg avg i(vpa) from=4n to=22n
.endc
.end
