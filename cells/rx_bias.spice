* rx_bias: resistor-referenced bias voltage for the lane's nine receiver preamps
*
* Function
*   Makes nbias, the gate voltage of the tail transistors of the nine rx_preamp (eight rx_fe and the
*   strobe's preamp). A kit resistor from vdd sets a current into a diode-connected nfet; each tail
*   is a 4x copy of that nfet, so each preamp's tail carries about four times the reference.
*   There is no ideal source: the reference is the resistor and the supply.
*
* Topology
*   vdd -- xrb (res_high_po) -- nbias -- xmb (nfet, gate and drain on nbias) -- vss
*   xcd (cap_mim_m3_1) from nbias to vss: decoupling of the shared bias line.
*   A resistor into a diode always conducts: no second operating point, no start-up circuit.
*
* Ports (order of the block list): nbias vdd vss
*   nbias  output, about 0.72 V; drives nine tail gates (9 x 80 um x 0.5 um) and its route.
*   vdd    1.71 .. 1.89 V; vss ground. nfet body and resistor body on vss.
*
* Node voltage, measured by the blocks bench (python3 -m celsi.blocks, run by
* `signoff sim signoff/celsi.toml blocks --corner CORNER` at each corner), schematic, on signoff's
* corner header: typical passives at tt, resistors and capacitors high at ss, low at ff
* (deck benches/model/pa_ac.spice, op, nine tails on nbias):
*   tt 1.80 V 25 C: nbias 0.719 V    ss 1.71 V 125 C: 0.677 V    ff 1.89 V -40 C: 0.749 V
* Reference current (vdd -> xrb -> xmb), from benches/blocks/rx_preamp_tb.spice (typical passives
* at every corner; not rerun): 65.1 uA (tt), 58.7 uA (ss), 70.4 uA (ff); nbias there 0.719 /
* 0.687 / 0.740 V. The reference current is not rerun with the resistor's corners.
*
* Sizes and the reason for each (hand figures; the figures above are the measured ones)
*   Why a resistor reference: each preamp's output common mode is VDD - Itail*RL/2 with RL a
*   res_high_po too, and Itail = 4*(VDD - Vgs)/Rb, so the drop is 4*RL/(2*Rb)*(VDD - Vgs): a ratio
*   of two resistors of one kind (sheet resistance and temperature coefficient cancel) times
*   VDD - Vgs, which moves by about +-7% over the corners. This holds the preamp output common mode
*   at about VDD - 0.4 V (contract of the lane plan, section Receiver) without a feedback loop.
*   xrb: res_high_po, w = 1 um (the preamp loads' width, so the ratio holds), l = 50 um:
*        R = Rhead + Rsh*(l + 0.247)/weff = 299 + 325*50.25/1.0 = 16.6 kohm (tt).
*        I = (VDD - Vgs)/R = (1.80 - 0.72)/16.6k = 65 uA (tt). Slow corner: the body's +0.51e-3/K
*        raises R by 5% at 125 C: (1.71 - 0.69)/17.4k = 59 uA. Fast: (1.89 - 0.74)/16.1k = 71 uA.
*   xmb: nfet_01v8, w = 20 um (4 fingers of 5 um), l = 0.5 um. L = 0.5 um (not the minimum) for
*        the mirror's matching and output resistance; W sets Vgs = 0.72 V at 65 uA, so that the
*        tail copies (4x: 80 um) reach about 240 uA with 0.21 V or more across them at ss.
*   xcd: cap_mim_m3_1, w = l = 20 um: 2 fF/um2 * 20.15^2 = 0.81 pF. With the nine tail gates
*        (9 * 80 * 0.5 um2 * about 8 fF/um2 = 2.9 pF) nbias holds about 3.7 pF behind 1/gm of xmb
*        (about 1 kohm): a 40 MHz pole, so that the tails' drain swings at 1 GHz coupled through
*        Cgd do not modulate the shared bias.
*   Junction areas (lane plan): nf fingers of width Wf: ad = as = 0.29*Wf*(nf/2 + 1),
*        pd = ps = 2*(Wf + 0.29)*(nf/2 + 1); xmb: Wf = 5 um, nf = 4.
*   cw_nbias: estimated wire load of the bias route along nine receivers, 50 fF.

.subckt rx_bias nbias vdd vss
* reference resistor, 16.6 kohm (tt)
xrb vdd nbias vss sky130_fd_pr__res_high_po w=1 l=50
* diode-connected reference nfet, 4 x 5 um / 0.5 um
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
* decoupling of the shared bias line, 0.81 pF
xcd nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* estimated wire load
cw_nbias nbias vss 50f
.ends rx_bias
