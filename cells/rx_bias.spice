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
*   nbias  output, 0.61 .. 0.71 V; drives nine tail gates (9 x 240 um x 0.25 um) and its route.
*   vdd    1.71 .. 1.89 V; vss ground. nfet body and resistor body on vss.
*
* Node voltage and reference current, schematic, signoff's corner header (typical passives at tt,
* resistors and capacitors high at ss, low at ff), nine tails on nbias:
*   benches/blocks/rx_preamp_tb.spice (op; `python3 -m celsi.ngspice benches/blocks/rx_preamp_tb.spice
*   --header build/hdr/CORNER.spice`): nbias 0.668 V (tt), 0.607 V (ss), 0.708 V (ff);
*   benches/blocks/rx_fe_tb.spice (the same way; rx_bias's own supply, averaged over 20 strobe
*   periods of the 2 Gb/s pattern): reference current 68.2 uA (tt), 55.6 uA (ss), 84.8 uA (ff).
*   The blocks bench's pa_ac (benches/model/pa_ac.spice, op): BLOCKS_NBIAS
*   The first cell (diode 20 um / 0.5 um): nbias 0.719 / 0.677 / 0.749 V (pa_ac).

* Sizes and the reason for each (hand figures; the figures above are the measured ones)
*   Why a resistor reference: each preamp's output common mode is VDD - Itail*RL/2 with RL a
*   res_high_po too, and Itail = 4*(VDD - Vgs)/Rb, so the drop is 4*RL/(2*Rb)*(VDD - Vgs): a ratio
*   of two resistors of one kind (sheet resistance and temperature coefficient cancel) times
*   VDD - Vgs, which moves by about +-7% over the corners. This holds the preamp output common mode
*   at about VDD - 0.4 V (contract of the lane plan, section Receiver) without a feedback loop.
*   xrb: res_high_po, w = 1 um (the preamp loads' width, so the ratio holds), l = 50 um:
*        R = Rhead + Rsh*(l + 0.247)/weff = 299 + 325*50.25/1.0 = 16.6 kohm (tt).
*        I = (VDD - Vgs)/R = (1.80 - 0.67)/16.6k = 68 uA (tt). Slow corner: resistors high and the
*        body's +0.51e-3/K at 125 C: (1.71 - 0.61)/19.8k = 56 uA. Fast: (1.89 - 0.71)/13.9k = 85 uA.
*   xmb: nfet_01v8, w = 60 um (12 fingers of 5 um), l = 0.25 um: a quarter of each preamp's tail
*        (240 um / 0.25 um), whose W/L is set by the tail's headroom at the DAC's code 0 (rx_preamp's
*        header); W sets Vgs = 0.67 V at 68 uA (tt). The first cell had 20 um / 0.5 um (the tail 80 um
*        / 0.5 um, Vgs 0.72 V at 65 uA); at L = 0.25 um the mirror's matching is still set by areas of
*        15 and 60 um2, and its output resistance is the tail's (rx_preamp: 11 .. 16 % less current
*        at code 0 with the pad low than at balance).
*   xcd: cap_mim_m3_1, w = l = 20 um: 2 fF/um2 * 20.15^2 = 0.81 pF. With the nine tail gates
*        (9 * 240 * 0.25 um2 * about 8 fF/um2 = 4.3 pF) nbias holds about 5 pF behind 1/gm of xmb
*        (about 1 kohm): a 30 MHz pole, so that the tails' drain swings at 1 GHz coupled through
*        Cgd do not modulate the shared bias.
*   Junction areas (lane plan): nf fingers of width Wf: ad = as = 0.29*Wf*(nf/2 + 1),
*        pd = ps = 2*(Wf + 0.29)*(nf/2 + 1); xmb: Wf = 5 um, nf = 12.
*   cw_nbias: estimated wire load of the bias route along nine receivers, 50 fF.

.subckt rx_bias nbias vdd vss
* reference resistor, 16.6 kohm (tt)
xrb vdd nbias vss sky130_fd_pr__res_high_po w=1 l=50
* diode-connected reference nfet, 12 x 5 um / 0.25 um
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06
* decoupling of the shared bias line, 0.81 pF
xcd nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* estimated wire load
cw_nbias nbias vss 50f
.ends rx_bias
