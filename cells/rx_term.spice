* rx_term: 100 ohm far-end termination of a line to vtt, three kit res_high_po in parallel
*
* Function
*   Terminates the interposer line at the receiver bump to VTT = VDD/2 (a bench supply). With
*   sstl_drv's 300 ohm source the far end swings VTT +- VDD/2 * 100/400 = +-225 mV at DC.
*
* Topology
*   rt1, rt2, rt3: sky130_fd_pr__res_high_po, w = 5.73 um, l = 4.015 um, each about 300 ohm with
*   its head, in parallel from pad to vtt: 100 ohm.
*
* Ports (order of the block list): pad vtt
*   pad  the far-end bump net; vtt the termination supply (0.855 .. 0.945 V over the supply range).
*   The block has no vss port: each resistor's body terminal (the well under the poly, which
*   carries the model's parasitic capacitance) is tied to vtt, an AC ground. When drawn, the
*   resistors sit on an n-well tied to vtt.
*   The block has no output; no wire load is placed here.
*
* Branch currents and voltages (typical corner): +-2.25 mA between pad and vtt at the two line
*   levels (1.125 V and 0.675 V), 0.75 mA a resistor.
*
* Sizes and the reason for each
*   Same resistor and width as the driver's series resistors (sstl_drv), so that the divider
*   100 / (300 + 100) and with it the far-end swing track the resistor's sheet and temperature.
*   R = Rhead + Rsh * (l + 0.247) / weff with Rhead = 345.8 / (weff + 0.156) = 58.7 ohm,
*   Rsh = 325 ohm/sq, weff = 5.74 um: l = (300 - 58.7) * 5.74 / 325 - 0.247 = 4.015 um -> 300 ohm;
*   three in parallel: 100 ohm. Current density 0.75 mA / 5.73 um = 0.13 mA/um.
*   Temperature: the body (tc1 +0.51e-3 /K, tc2 +1.2e-6 /K2, 80 % of the value) moves it.
*
* Measured by the blocks bench (python3 -m celsi.blocks, run by
* `signoff sim signoff/celsi.toml blocks --corner CORNER` at each corner), schematic, on signoff's
* corner header: typical passives at tt, resistors and capacitors high at ss, low at ff
* (deck benches/model/drv_static.spice, pad at vtt + 0.23 V and vtt - 0.23 V through 100 ohm)
*   tt 25 C: 99.98 ohm    ss 125 C: 119.05 ohm    ff -40 C: 83.93 ohm (the same at both
*   levels: the kit's model has no voltage coefficient).
*   Corners: signoff's corner header loads the resistor's high corner at ss and its low corner at
*   ff with the transistors' section, so the spread is the sheet resistance's and the temperature's.

.subckt rx_term pad vtt
xrt1 pad vtt vtt sky130_fd_pr__res_high_po w=5.73 l=4.015
xrt2 pad vtt vtt sky130_fd_pr__res_high_po w=5.73 l=4.015
xrt3 pad vtt vtt sky130_fd_pr__res_high_po w=5.73 l=4.015
.ends rx_term
