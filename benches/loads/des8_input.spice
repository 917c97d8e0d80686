* des8_input: what one rx_fe latch output (q_e or q_o) drives in des8 (an include for benches, not a cell
* of the IP): des8's input inverter on that pin (q_e -> qeb, 0.42 / 0.64 um, cells/des8.spice xie_n and
* xie_p) and the first flip-flop of its register (xse0, a dff_ms of cells/dff_ms.spice) with des8's
* register clock phases as ports, so that the inverter's output carries its real next stage. des8's
* other three flip-flops of that register hang on se0, behind the first flip-flop, and are left out:
* the latch output sees them not at all. The decks that use this include cells/dff_ms.spice.
* Ports: d ckp ckn q vdd vss (d: the latch output; ckp, ckn: the register's clock phases, des8's cko and
* cke for q_e, cke and cko for q_o; q: the flip-flop's output, se0).
.subckt des8_input d ckp ckn q vdd vss
xie_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xie_p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xff db ckp ckn q vdd vss dff_ms
.ends des8_input
