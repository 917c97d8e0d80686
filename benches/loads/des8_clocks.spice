* des8_clocks: what one des8 presents to the byte's strobe clocks clk_e and clk_o (an include for benches,
* not a cell of the IP). The strobe path's benches load clk_e and clk_o with eight of these, one a data
* bit, beside the slicers' clock inputs and des_div: benches/model/stb_net.spice (the model's strobe
* runs) and benches/blocks/stb_path.spice (the strobe path's block bench). Ports: clk_e clk_o vdd vss.
*
* des8's clock input network (see Loads), as cells/des8.spice builds it: on each clock pin des8's
* four-inverter phase buffer (clk_e -> ce1 -> ce2 -> ce3 -> cke, clk_o -> co1 .. co3 -> cko; 0.42 / 1.0,
* 0.6 / 1.4 at l = 0.3, 1.2 / 2.8, 3.0 / 7.2 um) with its wire estimate. cke and cko are the two clock
* phases of des8's twelve strobe-clocked dff_ms (cke the ckp of eight and the ckn of four, cko the
* reverse); their clock gates are lumped here into one nfet and one pfet a net of the same total gate
* width (cke: nfet 11.84, pfet 15.2 um; cko: nfet 10.96, pfet 17.68 um), source, drain and body on their
* rail. The pins see those gates only through the four inverters, and the flip-flops' data stages not at
* all. This is what des8 presents to clk_e and clk_o.
.subckt des8_clocks clk_e clk_o vdd vss
xce1n ce1 clk_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xce1p ce1 clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xce2n ce2 ce1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xce2p ce2 ce1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xce3n ce3 ce2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xce3p ce3 ce2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xce4n cke ce3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xce4p cke ce3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xco1n co1 clk_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1p co1 clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xco2n co2 co1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xco2p co2 co1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xco3n co3 co2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xco3p co3 co2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xco4n cko co3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xco4p cko co3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
* estimated wire load (des8's cw_cke, cw_cko)
cw_cke cke vss 6f
cw_cko cko vss 6f
* the twelve flip-flops' clock gates
xlen vss cke vss vss sky130_fd_pr__nfet_01v8 w=11.84 l=0.15 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
xlep vdd cke vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=0.15 ad=4.408 as=4.408 pd=30.98 ps=30.98
xlon vss cko vss vss sky130_fd_pr__nfet_01v8 w=10.96 l=0.15 ad=3.1784 as=3.1784 pd=22.5 ps=22.5
xlop vdd cko vdd vdd sky130_fd_pr__pfet_01v8 w=17.68 l=0.15 ad=5.1272 as=5.1272 pd=35.94 ps=35.94
.ends des8_clocks
