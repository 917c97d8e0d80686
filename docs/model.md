# The CELSI link model

`celsi/model.py` is a bit-by-bit model of one byte lane at one corner (eight data lanes, or nine with
the spare; any of them dead, open or shorted: section "Lanes and dead lanes"). Its parameters come from
transistor block runs of the lane's own cells at that corner (`celsi/blockruns.py`, the decks of
`benches/model/`, through signoff's corner header and cells netlist), written and checked as one JSON
file a corner (`celsi/params.py`, format `celsi-model-params 1`). The blocks bench
(`python3 -m celsi.blocks`, bench `blocks` of signoff/celsi.toml) makes those runs at its corner, fits
the parameters, builds the model and trains the SystemVerilog logic on it. The model is a model: its
figures are marked "model" and any error rate it gives is an estimate under the noise and jitter stated
below.

## What is measured, and by which block run

| Parameter(s) | Deck (benches/model) | What the run is |
|---|---|---|
| line_rise_step_v, line_fall_step_v, pad_low_v, pad_high_v, phase_edge_lag_s | link_steps | ser_mux4 (bench phases behind 50 ohm, 30 ps edges, ph0 at 1 ns), sstl_drv, ubump_pad, chan_3mm between quiet neighbours, ubump_pad, rx_term, rx_fe against a vref_dac6 at code 32, rx_bias: the pad after the ph0 edge that launches a 0 -> 1 and the ph180 edge that launches a 1 -> 0, 4.5 ns each, on a 5 ps grid |
| xtalk_{a,b}_{rise,fall}_v | link_xtalk | the same line with its ser_mux4 holding 0; each neighbour's bench source (0 to vdd behind 300 ohm, 60 ps ramps, as the lane bench drives them) rises and falls once |
| pa_gain, pa_limit_v, pa_f3db_hz, pa_delay_s, pa_fit_rms_v | pa_fit | rx_fe (preamp loaded by both slicers, clocked at 1 GHz mid-bit as in the lane) on a line-like pad: a 75 ohm Thevenin of the 300 ohm driver and 100 ohm termination onto the real ubump_pad, 56 bits of PRBS7 at 2 Gb/s at +-225, +-60 and +-25 mV about vtt, 80 ps edges; least squares of the model's preamp to pa_p - pa_n |
| pa_offset_v, noise_in_rms_v, and the datasheet's pa_tail_a, pa_ac_gain_db, pa_ac_f3db_hz | pa_ac | op, ac and .noise (no KLU) of rx_fe (slicers in reset) with eight more tails on rx_bias, pad and vref at vtt |
| sa_offset_e_v, sa_offset_o_v | sa_offset | each slicer path's flip point by bisection (0.02 mV), less the preamp's offset |
| sa_aperture_e_s, sa_aperture_o_s | sa_aperture | each slicer's lag: the centroid of its impulse sensitivity after its clock's 50 % point at rx_fe's pin (celsi.aperture), the clocks through the real stb_trim (code 16, setting 0) and clk_buf with the byte's clock load; 5 mV, 15 ps differential pulses forced on the slicers' input at 16 offsets from -60 to +165 ps, the regenerating pair's imbalance xp - xn read where its common mode falls through vdd/2; the lane takes the same figures as each slicer's effective sampling instant |
| dac_vref_v | dac_codes | vref_dac6 at its 64 codes (op), loaded by rx_fe |
| stb_clk_e_s, stb_clk_o_s | stb_codes (runs stb_codes_0 .. 7) | tx_strobe (ser_mux4 with 1 0 1 0, sstl_drv, ubump_pad), chan_3mm, rx_strobe (ubump_pad, rx_term, rx_preamp, stb_buf, stb_trim, clk_buf), clk_e and clk_o loaded as in the lane by eight rx_fe, eight des8 clock inputs (each des8's two strobe phase buffers with its flip-flops' clock gates: des8_clocks of benches/loads/des8_clocks.spice) and des_div: four codes a run (code sources written by celsi.blockruns), one every 2 ns, each from the strobe's rising launch edge; two runs a setting of the trim (Vset0 Vset1 at the setting), codes 0 1 3 7 and 16 24 25 27, fitted below |
| stb_lost, stb_fit_e_s, stb_fit_o_s, stb_fit_rms_s | stb_codes (the same runs) | where the trim loses the clock at a code (clk_e does not both rise and fall from 1 ns after the code is set to the next code's setting); each setting's fit d0 w0 .. w4 of clk_e and clk_o; its rms residual over the eight codes, the larger of the two |
| stb_supply_sens_s_per_v, jitter_rms_s | stb_supply | the same path at code 16 with the strobe receiver's supply at vdd - 20 mV, then vdd + 20 mV |
| channel_loss_db | benches/blocks/chan_ac.spice | S21 of chan_3mm with 50 ohm ports, neighbours terminated, through celsi.channel |
| drv_source_up_ohm, drv_source_down_ohm, term_at_*_ohm, pad_c_f, drv_in_c_f | drv_static | DC load lines, AC at 1 GHz and the input's charge over an edge |

## Equations

Times on the pad axis tau are taken from the launch of bit 0: the 50 % crossing, at ser_mux4's input,
of the phase edge that launches it; bit n is launched at T_n = n UI, UI = 500 ps.

    pad(tau) = pad_low + dV b[-1]
               + sum_n ([b_n > b_(n-1)] R(tau - T_n) - [b_n < b_(n-1)] F(tau - T_n))
               + sum_m (X_a(tau - T_m - t_nb) + X_b(tau - T_m - t_nb))                 V
        dV = pad_high - pad_low; R, F the measured step responses (R -> dV, F -> dV);
        X the measured crosstalk step of the neighbour's rise or fall at its m-th change;
        t_nb = 200 ps - phase_edge_lag_s (the lane bench starts the neighbours' ramps 200 ps
        after each bench phase edge).
    vin(tau) = pad(tau - skew_i) - vref(code) - pa_offset - offset_i                      V
    u(tau)   = pa_limit tanh(pa_gain vin(tau) / pa_limit)                                 V
    z(tau):    dz/dtau = 2 pi pa_f3db_hz (u - z)                                          V
        the preamp's differential output at real time t is z(t - pa_delay).
    s_e(i)   = 2 i UI + stb_clk_e_s[32 s + code] + sa_aperture_e_s + j                    s
    s_o(i)   = 2 i UI + stb_clk_o_s[32 s + code] + sa_aperture_o_s + j                    s
        the strobe rises at each ph0 and ph180 edge, the launch edges of the even bits; s the trim's
        setting (LinkModel's setting, select_setting; a file of 32 values a table has one table for
        every setting, as the files written before the setting).
    d(s, code) = d0(s) + sum_(b = 0..4) w_b(s) t_b(code)                                  s
        each setting's table of clk_e (and of clk_o) from its fit: least squares over its eight codes
        measured (six independent codes give d0 and the weights, two more the residual; each code after a
        run's first follows a change of one bit, never the top bit, as a change of many bits leaves the
        next measured rise unsettled: celsi/blockruns.py gives the runs that showed it).
        A code loses the clock where it was measured so, or where its fitted clk_e delay is at least
        that of the least delayed code measured so; a measured code that kept the clock keeps it; a
        code measured after a lost one in its run is not measured (the count of rises no longer holds),
        and a setting left with fewer than six codes, or codes that do not give every weight, fails.
        At a code that loses the clock the model decides nothing (its decisions are 0: des8 takes no
        new word) and the sweep counts every point there as failing.
    q        = [ z(s - pa_delay) + pa_gain n > pa_gain sa_offset ]                        0 / 1
        n ~ N(0, noise_in_rms_v), j ~ N(0, jitter_rms_s), independent draws at each decision.

Superposition of the measured rising and falling responses carries the driver's asymmetry, the pads',
channel's and termination's ISI and the pre-shoot of the driver's legs; it assumes that a transition's
response does not depend on the ones before it (the driver is a switch into a linear line). The
transitions older than the response's 4.5 ns are taken as settled.

Decision slots: slot j holds the decision whose effective instant s - pa_delay - skew lies in
[j UI, (j + 1) UI) for slicer E, and the next O decision fills slot j + 1. Slot j decides bit j - lag:

    lag = first - floor((phase - crossing) / UI)
        phase: E's effective instant modulo 2 UI; first = floor(phase / UI);
        crossing: where z crosses 0 after a lone rise and a lone fall at tau = 0 (their mean), with
        vref at mid-swing: the edge of the eye at the slicers' input.

`Stream.push` computes z on a 20 ps grid (25 points a UI): the pad's rows come from a table of every
pattern of the last H + 1 bits (H = the responses' length in UI, 10) and a table of the neighbours'
crosstalk over their 127-bit period; the pole is exact at the grid points for an input held over each
grid step; the decision instants are interpolated linearly. `sweep` uses the same code over all 64
Vref codes at once, for each of the 32 delay codes. `pad_waveform` and `slicer_input_waveform` take
the responses at their own 5 ps grid in absolute time, with the lane bench's launch timing: victim bits
at t0_s + n UI (t0_s the crossing of the launching phase edge), neighbour values held from
1 ns + 200 ps + (m - 1) UI as celsi.lane's sources.

## Lanes and dead lanes

`LinkModel(p, offsets_v=None, skews_s=None, seed=1, setting=0, bits=8, dead=None)`. bits is the lane
count: 8, the byte's data lanes 0..7 (the default: the model as it was before it had a spare, to the
figure), or 9, those and the spare, lane 8 (the same cells as the others: the same parameters at the
corner). Every method that takes a bit takes a lane 0 .. bits - 1; offsets_v and skews_s hold one value a
lane. With no repair data bit i is on lane i; the steering between data bits and lanes is the logic's,
not the model's.

Each lane's crosstalk comes from its own two neighbours' PRBS7 streams, as the lane bench's a and b
sources drive them (their start states NEIGHBOUR_STATES, celsi.lane's: data lane n's at 2n and 2n + 1,
the strobe's at 16 and 17, the spare's at 18 and 19). Entry n is 0x01 + 7 n on the 7-bit states,
1 + (7 n mod 127): 0x01 + 7 n for n = 0..18, and 7 for n = 19, as 0x01 + 7 x 19 = 134 is no 7-bit state.
No lane's crosstalk comes from another lane's data, so a dead lane leaves every live lane's decisions
exactly as they are without it (tests/test_model16.py checks it to the bit on sweeps and on a batch).

dead = {lane: mode} (several lanes; each lane in one fault at most):

    open     lane k's microbump open: its receiver's pad sits at the termination's rail with no line and
             no crosstalk,
                 pad_k(tau) = vtt                    (the parameter file's corner vtt_v)          V
             so vin = vtt - vref(code) - pa_offset - offset_k is constant and the slicers decide on their
             offsets and the input noise: every decision the same where vref is more than a few noise
             sigmas from vtt - pa_offset - offset_k - sa_offset, noise where it sits there.
    short    lane k's microbump shorted to lane k + 1's (k + 1 a lane of the model; the spare sits beside
             lane 7, so 7 -> 8 is a short of a nine-lane model): both receivers see one node, two equal
             drivers and lines into two terminations, superposed,
                 node(tau) = (pad_k(tau - skew_k) + pad_(k+1)(tau - skew_(k+1))) / 2             V
             each pad as a live lane's (its own bits, its own neighbours' crosstalk); each receiver takes
             the node with its own Vref, offset, instants and noise. Both lanes are dead.

On the grid a shorted receiver's rows are its own pad's and its partner's, the partner's taken linearly
between grid points at the skews' difference (which must be under a UI); after the partner's last bit
pushed its pad holds that bit (no new launch), which leaves the decisions the same in chunks and in one
push while the line's delay to its first response exceeds the skews' difference. A shorted lane needs
its partner's bits over the same slots: `sweep(bit, sent, settle_bits, partner_sent=...)`,
`Stream.push(sent, vref_code, delay_code, partner_sent=...)`, `pad_waveform(..., partner=(sent,
neighbour_a, neighbour_b))`; a StreamBatch takes them from the partner's row (the partner must be in the
batch); `sweep_lanes(sents, settle_bits)` sweeps every lane from one list. A lane out of range, an
unknown mode, a short from the last lane, a lane in two faults, a shorted pair's skews a UI or more apart,
a shorted lane without its partner's bits and a live lane given them are refused (ModelError).

On the bench's parameter file (tests/cases/model_params_tt.json, tt_025C_1v80; the model, an estimate),
the 16-bit lane's draw with seed 1 (below) and each lane's PRBS7 from the logic's seed over one period
after 32 bits, the points of the 64 x 32 sweep with no error, lanes 0..8:

| byte, dead lanes | passing points, lanes 0 .. 8 |
|---|---|
| byte 0, none | 1708 1655 1688 1676 1717 1677 1680 1670 1706 |
| byte 0, lane 3 open | 1708 1655 1688 0 1717 1677 1680 1670 1706 |
| byte 1, none | 1666 1668 1710 1700 1702 1731 1684 1677 1699 |
| byte 1, lane 5 shorted to 6 | 1666 1668 1710 1700 1702 0 0 1677 1699 |

(`python3 -c` on celsi.lane16.models("tests/cases/model_params_tt.json", seed=1, dead=...) and each
model's sweep_lanes([prbs.prbs7(159, s) for s in (0x7F, 0x15, 0x2A, 0x33, 0x4C, 0x5A, 0x65, 0x0F, 0x2B)],
32), on the working tree of this change.)

### The 16-bit lane's two bytes (celsi/lane16.py)

`lane16.models(p, seed=1, dead=(dead_0, dead_1), setting=0)` gives byte 0's and byte 1's models (byte 0
carries data bits 0..7, byte 1 data bits 8..15), bits = 9 each, on one parameter file (a path, a Params
or its document), each with its own dead lanes. Each lane's offset and skew are drawn as
celsi.train_sweep draws a case's, from the offset run's measured spread (OFFSET_SIGMA_MV, 5.00 mV) and the
stated skew allowance (SKEW_SIGMA_PS, 12 ps, an assumption), with numpy's default generator:

    s_b      = 2 seed + b                                 byte b's seed (b = 0, 1)
    offset_j = OFFSET_SIGMA clip(g_j, -3, 3)              g_0 .. g_8: the first nine draws of default_rng(s_b)
    skew_j   = SKEW_SIGMA clip(h_j, -3, 3)                h_0 .. h_8: the next nine

The bound is train_sweep's SKEW_BOUND_SIGMAS (3), here on the offsets as well as the skews (train_sweep's
own draw bounds the skews alone). Each byte's model takes s_b as its noise and jitter seed, as a
train_sweep case's model takes its draw's: the bytes' seeds differ, and no two (seed, byte) share one.
With seed 1, byte 0's offsets are 0.95 -2.61 -2.07 -12.21 9.00 5.72 -1.63 3.87 1.41 mV and skews -6.6
11.7 -3.7 -3.9 -9.5 5.5 -1.2 6.5 -7.3 ps; byte 1's lane 0 skew is clipped at 36.0 ps. Over 300 seeds (5400
values each) tests/test_model16.py holds the spread within 20 % of the sigmas and every value within
3 sigma.

## Figures as run

From one blocks-bench run a corner (`signoff sim signoff/celsi.toml blocks --corner CORNER`, each
block run with one ngspice thread, two at a time), schematics of the cells as they stood at each run,
on signoff's corner headers (typical passives at tt, resistors and capacitors high at ss and low at
ff). The last row is the model's own pad eye for the lane bench's stimulus as it then stood (22 words
of PRBS7 a bit, its neighbours' sources, bits launched after 14 ns; the lane now sends 19 words and
counts from 9 ns), by celsi.eye. These runs are of the receiver's first slicer and latch; with the slicer
and latch as they stand (rx_sa's equalised reset and buffered outputs, rx_sr's one driver a side) the lane
bench's block runs of `.ci/run` on a clean clone of b04b6b2 fitted the preamp's pole at 2.65 / 2.08 /
3.45 GHz (tt / ss / ff), its gain at 4.80 / 4.27 / 4.76 and its limit at 0.852 / 0.765 / 0.969 V
(rx_preamp's header); the README's blocks table gives that run's other figures. The transistor lane's schematic
eye at ss is 386.7 mV and 0.94 UI (the README, section Results, the lane table: the lane bench at
ss_125C_1v71); the lane bench compares the two at every corner.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| pad levels, settled 0 / 1 (V) | 0.689 / 1.112 | 0.658 / 1.054 | 0.719 / 1.168 |
| crosstalk step peak at the victim pad, neighbour a / b (mV) | 17.3 / 17.3 | 18.6 / 18.6 | 15.5 / 15.5 |
| preamp fit: gain, limit (V), pole (GHz), delay (ps) | 4.80, 0.852, 2.63, 2.9 | 4.27, 0.765, 2.06, 6.3 | 4.76, 0.968, 3.45, 0.0 |
| preamp fit residual, rms (mV) | 39.5 | 46.3 | 35.0 |
| slicer aperture E / O (ps) | 22.8 / 14.1 | 30.9 / 18.5 | 15.0 / 7.4 |
| slicer offset E / O, pad-referred (mV) | -3.02 / -1.24 | -3.02 / -0.48 | -2.39 / -1.61 |
| vref at codes 0 / 63 (V) | 0.7607 / 1.0393 | 0.7264 / 0.9834 | 0.7954 / 1.0946 |
| clk_e after the strobe launch, codes 0 / 31 (ns) | 0.842 / 1.213 | 1.070 / 1.599 | 0.646 / 0.893 |
| clk_o less clk_e less 500 ps, least / most (ps) | 7.3 / 14.4 | 20.4 / 39.1 | 1.4 / 10.3 |
| strobe receive path supply sensitivity (ps/mV) | -0.649 | -0.712 | -0.406 |
| jitter assumed, rms (ps), at 5 mV rms supply noise | 3.24 | 3.56 | 2.03 |
| input-referred noise, rms (mV) | 0.484 | 0.578 | 0.442 |
| channel loss at 1 GHz (dB) | 2.486 | 3.074 | 2.072 |
| pad eye, worst data bit, of the lane bench stimulus through pad_waveform (vref code 32) | 421.4 mV / 0.95 UI | 388.9 mV / 0.96 UI | 446.9 mV / 0.95 UI |

On every corner the logic trained on this model within the specification's rows (the blocks bench's
training figures: 4 cycles of word latency; 1596, 1279 and 1373 word clocks to train; 0 to 0.5 steps
from the sweep's centre on delay and Vref). The block runs took 504, 471 and 767 s of wall time at
tt, ss and ff with two at a time on a machine carrying other simulations; the bench now runs up to
three at a time where CELSI_BLOCK_WORKERS does not set it (CI sets two; the lane's own block runs go
two at a time, CELSI_LANE_BLOCK_WORKERS), one at a time while the machine has less than 9 GB free
(celsi/blockruns.py says why), the eight strobe decks being the longest, each 11.5 ns of transient of
the strobe path with its sixteen loads.

### The strobe's tables a setting

The blocks bench at tt_025C_1v80 in the run of `.ci/run` on a clean clone of dca294e (CELSI_BLOCK_WORKERS=2,
four idle workers; schematic cells, rx_fe extracted, the present stb_trim): setting 0's fit, clk_e d0
912.05 ps and weights 10.82, 27.13, 51.00, 107.86, 220.35 ps (t0 .. t4), clk_o d0 1445.40 ps and
13.33, 25.42, 50.13, 115.02, 220.60 ps; rms residuals 1.00, 0.43, 2.42 and 0.00 ps at settings 0 .. 3
(setting 3 fitted on its four codes without t3, the bit whose codes lost the clock, so that its sixteen
codes with t3 set are carried as lost); clk_e's range 417.2, 347.6, 838.5 and 633.9 ps at settings 0 ..
3; duty error 43.3 ps at its worst code (setting 0); the block runs 217 s of wall time. The training stayed
on setting 0 (its touch test found no full window at code 31 or 0) and trained delay 15, the middle of
its confirmed delay window 7 .. 24, a step from the sweep's centre 16.0 (the run of delay codes 7 .. 25 at
which every bit passes the DAC's whole range), Vref 0.5 steps from the centres, in 3043 word clocks, 5
cycles of word latency.
The same run's blocks bench at ss_125C_1v71 moved to setting 1 at word clock 384 and trained delay 14 (the sweep's
centre), at ff_n40C_1v89 to settings 1 and 2 at word clocks 384 and 500 and trained delay 15.

## How it is called

    from celsi import params, model
    p = params.load("tests/cases/model_params_tt.json")        # ParamsError if missing, garbled or unphysical
    m = model.LinkModel(p, offsets_v=None, skews_s=None, seed=1)   # bits=8 lanes, no dead lane
    m9 = model.LinkModel(p, bits=9, dead={3: "open", 6: "short"})  # the spare's lane 8; lane 3 open, 6-7 shorted
    s = m.stream(bit)                                           # bit 0 .. bits - 1, with its own history
    q = s.push(sent, vref_code, delay_code)                     # decisions of the next len(sent) slots
    m.lag(bit, delay_code)                                      # slot j decides bit j - lag
    m.sweep(bit, sent, settle_bits)                             # errors [64 vref codes, 32 delay codes]
    m.sampling_instant_s(bit, "e" or "o", delay_code)           # after the decided bit's launch edge
    m.pad_waveform(bit, sent, neighbour_a, neighbour_b, t0_s, t_s)
    m.slicer_input_waveform(bit, sent, neighbour_a, neighbour_b, t0_s, t_s, vref_code=32)
    m.lane_launch_s(k)                                          # the lane bench's k-th phase crossing
    m9.sweep(6, sent, settle_bits, partner_sent=sent_7)         # a shorted lane: its partner's bits too
    m9.sweep_lanes(sents, settle_bits)                          # every lane, sents[lane] each lane's bits
    m9.fault(lane)                                              # None, "open" or "short"
    from celsi import lane16
    byte0, byte1 = lane16.models(path, seed=1, dead=({3: "open"}, None))   # the 16-bit lane's two bytes

tests/cases/model_params_tt.json is the parameter file of a blocks-bench run at tt_025C_1v80; its
"generator" names the command. A chunk of 16 bits on all eight streams took 0.7 ms on this machine
while it carried other simulations (load 4 to 6 on 8 cores).

## Noise and jitter the model assumes

- Input-referred noise: the preamp's integrated output noise from its .noise run (1 MHz to 100 GHz,
  with its slicers as loads and the 75 ohm source), divided by its small-signal gain, applied at each
  decision as a Gaussian draw, independent from decision to decision (the preamp's fitted pole is 2.1 to 3.5 GHz
  against 1 GHz of decisions per slicer). The slicers' own noise is not in it.
- Jitter: the strobe receive path's delay against its supply (stb_supply, clk_e, code 16) times a
  stated supply noise of 5 mV rms on that path (an assumption, not a measurement), as a Gaussian
  draw at each decision, independent from edge to edge. Jitter of the bench phases, of the data path's
  own transmitter and of the channel is not in it: the transmitters share the phases with the strobe.
- Both come from numpy's default generator seeded by (seed, bit); the same seed gives the same
  decisions.

## Margins at the trained codes: the bathtub and the margin scan

![The link model's bathtub at the trained codes](img/bathtub.png)

![The model's margin scan, with transistor-lane points](img/margin_scan.png)

Both figures are drawn by `make margins` (`python3 -m celsi.margins plot`, celsi/margins.py and
celsi/plots.py) from one run of the blocks bench, `signoff sim signoff/celsi.toml blocks --corner
tt_025C_1v80` at commit 30a6028 (its params.json, and its training.json: the logic trained on the model
at trim setting 0 to strobe delay code 15 and Vref code 31 on every bit, the sweep's centre 15 and 31.5,
no eye cut, 3042 word clocks). The lane points beside the margin scan are transistor runs, made by `make
margin-points` (`python3 -m celsi.margins points`) on that run's header.spice and cells.spice.

The bathtub comes from the model and is an estimate. For each data bit, at its trained Vref code and
the trained delay code, the model's noise-free slicer input (`LinkModel.slicer_record`: the pad's ISI
and crosstalk for the bit's own PRBS7, through the preamp's limiter and pole) is sampled at each
decision instant on a 0.5 ps grid, for the 127 bits of one period after 32 settling bits. Each bit stays
on the slicer that decides it at the trained code. The error probability of each decision under the
model's Gaussian input noise is then convolved with the model's Gaussian jitter (the module docstring
of celsi/margins.py gives the equations), and the results are averaged over the 127 bits. The noise and
jitter are the model's own, as listed above: 0.380 mV rms input-referred (from the preamp's .noise
run; 1.85 mV at the slicer after the fitted gain of 4.87), and 3.41 ps rms of jitter (the strobe
path's -0.682 ps/mV supply sensitivity times 5 mV rms of supply noise, which is assumed, not measured).
Both are taken with unbounded Gaussian tails. The worst bit (the narrowest opening at 1e-12) is bit 3,
open for 421 ps (0.84 UI), from 456.7 to 878.2 ps after the decided bit's launch edge; the eight bits
open for 421.5 to 427.2 ps. The trained instants, 666.0 ps (slicer E, its clock's 50 % point and its
lag) and 705.6 ps (slicer O), lie 209 ps inside the left wall and 173 ps inside the right: O's instant
sits 40 ps later than E's, the strobe's duty error at the trained code (README, "What the lane does").
Jitter that the model leaves out (the bench phases', the transmitter's and the channel's) and the
slicers' own noise are not in these figures.

The margin scan's left panel counts, at each of the 64 x 32 code pairs, the data bits with any error
in the model's sweep at the trained setting (`celsi.training.model_sweeps`, 127 bits a bit and point).
1545 of the 2048 points pass on every bit. The Vref DAC's span (0.761 to 1.039 V) lies inside the
settled pad levels (0.689 and 1.112 V), so every Vref code passes from delay code 7 to 23; the eye
closes at both ends of the trim's range (delay codes 0 to 5 at the low Vref codes, 24 to 31 from the
middle codes out), where the decision instants reach the bathtub's walls, so the trim's range does not
cut it. The right panel shows data bit 0's own sweep and nine transistor-lane points. The points were
picked by `celsi.margins.edge_points` on that sweep: the trained point; at Vref codes 31, 0 and 63, the
last passing delay code before the first failing one ("edge") and that failing code ("outside"); and
at Vref 31, two points two and four codes inside the edge. Each point runs benches/lane.spice with
data bit 0 as transistors and the other seven bits as its loads on the shared nets
(benches/loads/bit_loads.spice, as in the lane's parts), with the whole strobe path, at the trained
setting. The netlist is the blocks run's cells.spice: rx_fe extracted by Magic, the other cells
schematics. Each point is one ngspice thread, three at a time, 20 words (160 bits simulated). The 136
bits after the settling time and the aligning word are compared (celsi.lane's compare).

| point | delay code | Vref code | transistor lane: errors / bits | model: errors / 127 bits |
|---|---|---|---|---|
| trained | 15 | 31 | 0 / 136 | 0 |
| edge | 27 | 31 | 12 / 136 | 0 |
| outside | 28 | 31 | 13 / 136 | 5 |
| inside | 25 | 31 | 0 / 136 | 0 |
| inside | 23 | 31 | 0 / 136 | 0 |
| edge | 6 | 0 | 1 / 136 | 0 |
| outside | 5 | 0 | 49 / 136 | 18 |
| edge | 4 | 63 | 0 / 136 | 0 |
| outside | 3 | 63 | 1 / 136 | 15 |

The lane and the model agree at the trained point, at the two inside points and at Vref 63's edge. At
the trained Vref the lane's right edge sits one delay code earlier than the model's: code 27 passes on
the model and fails 12 times in 136 on the transistors. At Vref code 0 the lane errs once at code 6,
where the model passes, and more often than the model at code 5; at Vref 63 it errs once at code 3,
where the model errs 15 times. With 136 bits a point, a rate below about 1 % counts 0 errors on either
side. The nine points took 470 to 522 s of wall time each, with 6 992 to 7 069 accepted time points
(the five at Vref 31) and 32 935 to 33 884 Newton iterations, beside other runs on the machine (`make
margin-points`, 25 minutes on three threads).

## What the model leaves out

Mismatch (the per-bit offsets_v stand for it when the caller gives them); the slicers' kickback and
their dependence on their input's size (the aperture is a small-signal figure, the centroid of 5 mV pulses' sensitivity); the preamp's
dependence on the Vref common mode; nonlinear interaction of successive transitions at the driver;
crosstalk that depends on the victim's own level; the deserialiser (the decisions are the slicers').
For dead lanes: a short is ideal (no resistance between the two microbumps) and an open pad is at vtt
with no leakage or pickup; an open lane's unterminated line (its reflections, and its changed crosstalk
onto the lines beside it) is not modelled, as no lane's crosstalk comes from another lane's data.
