* ubump_pad: microbump pad with kit ESD diodes and kit pad capacitance, 120 fF in all at VTT bias
*
* Function
*   The load that one microbump with its ESD clamp diodes puts on a line. One at each end of every
*   line: at the driver (after sstl_drv) and at the receiver (with rx_term and rx_fe).
*
* Topology
*   dup:  sky130_fd_pr__diode_pd2nw_05v5_esd, anode pad, cathode vdd (p+ in an n-well on vdd):
*         conducts an ESD pulse that lifts the pad above vdd into the vdd rail.
*   ddn:  sky130_fd_pr__diode_pw2nd_05v5_esd, anode vss (p-well), cathode pad (n+): conducts a pulse
*         that pulls the pad below vss.
*   The kit's ESD variants are the plain junctions (area x 1.54) behind a 1.11 ohm series resistor,
*   with the junction model's own series resistance taken out. The plain diodes' series resistance
*   (under a nano-ohm at this area) made a node whose time constant is about 1e-23 s, and the lane's
*   transient stopped there with 'timestep too small' (docs/failures/ubump_pad-diode-series-node.md).
*   cpad: sky130_fd_pr__cap_mim_m3_1 from pad to vss: the rest of the 120 fF, a linear capacitor,
*         so that the pad's load changes little with the line voltage.
*
* Ports (order of the block list): pad vdd vss
*   pad  the bump; vdd 1.71 .. 1.89 V; vss ground. Both diodes are reverse biased over the line's
*   whole swing (0.675 .. 1.125 V): no DC current but junction leakage.
*   The block has no output of its own; the route between driver and bump is the driver's cw_pad,
*   and the route from the far bump to the receiver belongs to the receiver's input.
*
* Sizes and the reason for each (hand figures at pad = VTT = 0.9 V, typical corner)
*   Junction capacitance per the kit's models: C = Cj*A/(1 + Vr/pb)^mj + Cjsw*P/(1 + Vr/php)^mjsw.
*   ddn (n+/p-well, Vr = 0.9 V): Cj = 1.35 fF/um2, pb 0.729, mj 0.44 -> 0.95 fF/um2; 0.036 fF/um side.
*        A = 2 x 10 um = 20 um2, P = 24 um: 19.0 + 0.9 = 19.9 fF.
*        (The _esd variant's area parameter is 13 um2: it draws 13 x 1.54 = 20 um2 of junction.)
*   dup (p+/n-well, Vr = VDD - 0.9 = 0.9 V): Cj = 0.74 fF/um2, pb 0.659, mj 0.346 -> 0.55 fF/um2,
*        about 0.076 fF/um side. A = 2 x 10 um = 20 um2, P = 24 um: 11.0 + 1.8 = 12.8 fF.
*        Each diode is 2 um x 10 um: the size of a small die-to-die (CDM-class) clamp; no ESD level
*        is claimed here (ngspice does not simulate the discharge).
*   cpad: 120 - 19.9 - 12.8 = 87 fF. The kit's MIM is 2 fF/um2 over (w + 0.15) x (l + 0.15):
*        (w + 0.15)^2 = 43.6 um2 -> w = l = 6.45 um (87.1 fF). The plate on metal 3 faces the
*        substrate and goes to vss when drawn.
*   Total about 120 fF at 0.9 V. Over the swing (0.675 .. 1.125 V) the diodes' share moves by
*   about +-1.5 fF.
*
* Measured by the blocks bench (python3 -m celsi.blocks, run by
* `signoff sim signoff/celsi.toml blocks --corner CORNER` at each corner), schematic, on signoff's
* corner header: typical passives at tt, resistors and capacitors high at ss, low at ff
* (deck benches/model/drv_static.spice: AC at 1 GHz, pad at VTT through 50 ohm, C = Im(Y) / (2 pi f))
*   tt 25 C 1.80 V: 119.8 fF    ss 125 C 1.71 V: 138.0 fF    ff -40 C 1.89 V: 102.7 fF
*   The MIM part follows the kit's capacitor corner (high at ss, low at ff) and the diodes' junction
*   capacitance their process corner and temperature.

.subckt ubump_pad pad vdd vss
xdup pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=13 perim=24
xddn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=13 perim=24
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
.ends ubump_pad
