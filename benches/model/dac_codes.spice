dac_codes (model block run): vref_dac6 at all 64 codes, code 0 and code 63 against VTT, step size, reversals, string current, input capacitance
* ---------------------------------------------------------------------------------------------------
* What it does
*   An operating point at each code 0 .. 63: the six code sources (each behind 200 ohm, as the register
*   block's output flops would be) are set to 0 or VDD by the code's bits, and vref and the DAC's supply
*   current are read. It prints one line a code, then code 0 and code 63 against VTT, the step
*   (min / max, mV), the reversals (codes whose vref is not above the previous code's) and the supply
*   current, and, from an AC run at code 0 and at code 63, each code input's capacitance at 100 MHz.
*   Settling after a code change and kickback are in the bench "vref_dac6 bench: settling after code
*   changes" (the step deck of benches/blocks). An operating point is used here, not a transient, so
*   that the figures carry no time-step error (the transient's default 1e-3 relative tolerance is
*   1 mV at 1 V, a quarter of an LSB).
* Load
*   vref drives the receiver front end rx_fe (the real next stage: its rx_preamp's inn gate), biased
*   by rx_bias; both run from their own bench supply, so that the DAC's current is read alone.
*   The pad is held at VTT through 50 ohm and the strobe clocks are low (slicers in reset).
* The procedure of benches/blocks/dac_codes.spice on the run's cells netlist (signoff's, with the
*   corner's passives). celsi.blockruns reads the 64 dac_code lines with
*   celsi.dac (through any gmin-stepping note that ngspice writes into them).
* ---------------------------------------------------------------------------------------------------

* ---- include ----
.include header.spice
.include cells.spice

* ---- parameters ----
.param rsrc = 200

* ---- supplies (bench) ----
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vvtt vtt 0 {vtt}

* ---- code sources: 0 or VDD each, set by the control loop below ----
vs0 b0s 0 dc 0 ac 1
vs1 b1s 0 dc 0 ac 1
vs2 b2s 0 dc 0 ac 1
vs3 b3s 0 dc 0 ac 1
vs4 b4s 0 dc 0 ac 1
vs5 b5s 0 dc 0 ac 1
rs0 b0s b0 {rsrc}
rs1 b1s b1 {rsrc}
rs2 b2s b2 {rsrc}
rs3 b3s b3 {rsrc}
rs4 b4s b4 {rsrc}
rs5 b5s b5 {rsrc}

* ---- DUT ----
xdac b0 b1 b2 b3 b4 b5 vref vdd 0 vref_dac6

* ---- load: the next stage, the receiver front end (its rx_preamp inn gate) with its bias ----
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)
vpad pads 0 {vtt}
rpad pads pad 50
vclke clkes 0 0
vclko clkos 0 0
rclke clkes clk_e 50
rclko clkos clk_o 50
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfe.pa_p) and v(xfe.pa_n) name them
xfe pad vref clk_e clk_o nbias q_e q_o xfe.pa_p xfe.pa_n vddl 0 rx_fe
xbias nbias vddl 0 rx_bias

.control
set num_threads=1
op
let vddv = v(vdd)
let vttv = v(vtt)
set vddval = "$&vddv"
set vttval = "$&vttv"
echo "dac_vdd_v $vddval dac_vtt_v $vttval"
* shell variables carry the loop's state, since each operating point starts a new plot
set nrev = 0
set stepmin = 1000
set stepmax = -1000
set imin = 1e9
set imax = -1e9
set codeval = 0
repeat 64
  let code = $codeval
  let k = 0
  while k < 6
    let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let vb = bit * $vddval
    set vbval = "$&vb"
    set kval = "$&k"
    alter vs$kval dc = $vbval
    let k = k + 1
  end
  op
  let vk = v(vref)
  let ik = -i(vsup) * 1e6
  echo "dac_code $codeval vref_v $&vk supply_ua $&ik"
  if ik < $imin
    set imin = "$&ik"
  end
  if ik > $imax
    set imax = "$&ik"
  end
  if $codeval = 0
    set vcode0 = "$&vk"
  else
    let stepk = (vk - $vprev) * 1000
    if stepk <= 0
      let nrevn = $nrev + 1
      set nrev = "$&nrevn"
    end
    if stepk < $stepmin
      set stepmin = "$&stepk"
    end
    if stepk > $stepmax
      set stepmax = "$&stepk"
    end
  end
  set vprev = "$&vk"
  let nextcode = $codeval + 1
  set codeval = "$&nextcode"
end
let below_mv = ($vttval - $vcode0) * 1000
let above_mv = ($vprev - $vttval) * 1000
let lsb_mv = ($vprev - $vcode0) / 63 * 1000
echo "dac_code0_v $vcode0 dac_code63_v $vprev"
echo "vref_below_vtt_mv $&below_mv"
echo "vref_above_vtt_mv $&above_mv"
echo "vref_lsb_mv $&lsb_mv vref_step_min_mv $stepmin vref_step_max_mv $stepmax"
echo "vref_reversals $nrev"
echo "dac_supply_current_ua min $imin max $imax"

* input capacitance of each code input at 100 MHz, all six driven at once: at code 63 (the loop's
* last state), then at code 0
ac lin 1 100meg 100meg
let cin0 = imag((v(b0s) - v(b0)) / 200 / v(b0)) / (2 * pi * 100e6) * 1e15
let cin1 = imag((v(b1s) - v(b1)) / 200 / v(b1)) / (2 * pi * 100e6) * 1e15
let cin2 = imag((v(b2s) - v(b2)) / 200 / v(b2)) / (2 * pi * 100e6) * 1e15
let cin3 = imag((v(b3s) - v(b3)) / 200 / v(b3)) / (2 * pi * 100e6) * 1e15
let cin4 = imag((v(b4s) - v(b4)) / 200 / v(b4)) / (2 * pi * 100e6) * 1e15
let cin5 = imag((v(b5s) - v(b5)) / 200 / v(b5)) / (2 * pi * 100e6) * 1e15
echo "dac_cin_ff code63 b0 $&cin0 b1 $&cin1 b2 $&cin2 b3 $&cin3 b4 $&cin4 b5 $&cin5"
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vs5 dc = 0
ac lin 1 100meg 100meg
let cin0 = imag((v(b0s) - v(b0)) / 200 / v(b0)) / (2 * pi * 100e6) * 1e15
let cin1 = imag((v(b1s) - v(b1)) / 200 / v(b1)) / (2 * pi * 100e6) * 1e15
let cin2 = imag((v(b2s) - v(b2)) / 200 / v(b2)) / (2 * pi * 100e6) * 1e15
let cin3 = imag((v(b3s) - v(b3)) / 200 / v(b3)) / (2 * pi * 100e6) * 1e15
let cin4 = imag((v(b4s) - v(b4)) / 200 / v(b4)) / (2 * pi * 100e6) * 1e15
let cin5 = imag((v(b5s) - v(b5)) / 200 / v(b5)) / (2 * pi * 100e6) * 1e15
echo "dac_cin_ff code0 b0 $&cin0 b1 $&cin1 b2 $&cin2 b3 $&cin3 b4 $&cin4 b5 $&cin5"
quit
.endc
.end
