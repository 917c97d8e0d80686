# Closing the lane: from behavioural stand-ins to transistors

The lane deck (benches/lane.spice) was first closed on behavioural stand-ins of the leaf blocks
(benches/standins/standins.spice: B-sources, XSPICE gates and ideal R and C, never used in cells/ or in
sign-off), then each group of blocks was swapped for its transistor cells with the rest still stand-ins,
and at the end every block is transistors and the deck holds no stand-in. Each line below is one run of
the lane command on the stand-ins, with the blocks that it names as transistors and the trim code that it
gives, at tt_025C_1v80, eight data bits, 22 words a bit (1152 bits compared, 1088 where a transistor
serialiser or deserialiser adds a word of pipeline), unless it says otherwise. Schematics, not
extracted. The command now reads `python3 -m celsi.lane --standins --transistors BLOCKS --trim CODE
--vref VREF --words 22 --header HEADER --out FOLDER` (HEADER the typical corner's header.spice of a
`signoff sim` run; `make lane-standins` is the stand-ins' run at trim 16 and Vref 32); the table keeps
no Vref code.

| Run | Blocks as transistors | Trim code | Bit errors / bits compared | Eye at the pad (mV, UI) | Latency (ns) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| stand-ins | none | 16 | 0 / 1152 | 421, 1.00 | 0.74 | 140 |
| line | ubump_pad, rx_term | 20 | 0 / 1152 | 421, 1.00 | 0.30 | 160 |
| vref | vref_dac6 | 20 | 0 / 1152 | 421, 1.00 | 0.30 | 945 |
| receiver | rx_bias, rx_preamp, rx_sa, rx_sr | 20 | no figures: bit 0's first word after the settling time is nowhere in its PRBS7 period | - | - | - |
| receiver | rx_bias, rx_preamp, rx_sa, rx_sr | 16 | 0 / 1152 | 421, 1.00 | 0.75 | 297 |
| strobe | stb_buf, stb_trim, clk_buf | 20 | 0 / 1152 | 421, 1.00 | 0.54 | 187 |
| transmit | ser_retime (with dff_tspc), ser_mux4, sstl_drv | 20 | 23 / 1088, all on the clk_e slicers (bit 0's offsets -240 and -231 ps) | 421, 0.94 | 0.58 | 1359 |
| transmit | ser_retime (with dff_tspc), ser_mux4, sstl_drv | 16 | 0 / 1088 | 421, 0.94 | 1.03 | 1229 |
| deserialiser | des8 (with dff_tspc) | 20 | 0 / 1088 | 421, 1.00 | 0.30 | 1307 |
| all | every block (`--transistors all`) | see docs/trim-code.md | see the sign-off runs in the README | | | |

The stand-in strobe path is not timed like the transistor one: its trim stand-in is a delay that grows
with the code from a different base. With it, code 20 samples about 230 ps early (the line run prints
bit 0's offsets at -231 and -235 ps), at the edge of the stand-in slicers' eye; the stand-in slicers
still decide, but the transistor receiver with the stand-in strobe did not, nor did the stand-in
receiver behind the transistor driver, whose narrower eye (0.94 UI at the pad against 1.00 with the
stand-in driver) left the clk_e slicers' sampling point, 240 ps early, past the eye's edge; code 16
closed both.
The strobe run, whose strobe path is transistors, samples 6 to 10 ps from mid-eye at code 20, as the
all-transistor sweep of docs/trim-code.md found.

The latency column is the lane's latency_ns: with a stand-in receiver it times the stand-in latch.

The line run again as the command now reads it (`python3 -m celsi.lane --standins --transistors
ubump_pad,rx_term --trim 20 --vref 32 --words 22 --header HEADER --out FOLDER`, tt_025C_1v80, HEADER a
blocks bench's header.spice; both parts on one core): 0 / 1152, 421.0 mV and 0.99 UI, 0.31 ns, 704 s of
ngspice CPU against the table's 160 s. The lane now runs in two parts, each with the other part's four
bits as bit_loads of kit devices on the shared nets; how much of the difference those loads take was not
measured apart.
Design failures met on the way are under docs/failures/, each with its cause and fix.
