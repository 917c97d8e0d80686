# The lane with its spare: the DC operating point lost with the spare's ammeters

What was seen: the first deck with the spare (benches/lane.spice, section "data bit 8") took the spare's
blocks through the data lanes' ammeters, each kind behind an ammeter of its own in series (Viser8 from
vdd_ser to vdd_ser8, and so on for its driver, DAC, front end, deserialiser and termination), so that the
power by block held the spare and its own ammeters gave its share. `signoff sim signoff/celsi.toml lane
--corner tt_025C_1v80` (signoff's netlist: schematics, rx_fe extracted; the nine trained codes, strobe 15,
Vref 31) lost part 1's DC operating point (lanes 4..8): dynamic gmin stepping, true gmin stepping and
source stepping each failed, then the transient operating point ("timestep too small"). The design run of
that deck on the schematic cells at tt converged only after true gmin stepping in part 1, and a design run
of another split, lanes 0..3 with the spare in one part and 4..7 in the other, lost the DC operating point
of the part with the spare.

The check: operating points alone (`op` in place of the transient; the parts as celsi.lane.prepare writes
them, signoff's extracted netlist, each corner's header from a signoff sim run), part 1 (lanes 4..8):

| The spare's supplies | tt_025C_1v80 | ff_n40C_1v89 |
|---|---|---|
| six ammeters in series behind the data lanes' | 3 369 iterations, source stepping (the transient's operating point failed) | |
| six ammeters from vdd and vtt beside the data lanes' | 328, dynamic gmin stepping | failed (every stepping); converged with the default solver in place of KLU, and with a .nodeset of every lane supply node only through the transient operating point |
| none of its own: its blocks on the data lanes' branches | 65, no stepping | 2 900, true gmin stepping |
| two of its own from vdd and vtt, Vispare (every VDD block) and Vittspare (its termination) | | 2 900, true gmin stepping |

Part 0 (lanes 0..3, the spare its loads) at ff: 3 005 iterations after true gmin stepping; at ss part 1
with six ammeters beside the data lanes' converged in 97, with no stepping.

Cause: each 0 V source adds a branch row with no conductance on it; with KLU, from the zero start, the
Newton iterations lost the operating point of the part with the six more of them, as they lost it where
the supply nodes joined nothing but voltage sources (lane-ammeters-dc-op.md). Two more converge as no
more do.

Fix: the spare on two ammeters of its own, Vispare from vdd into vdd_spare (its ser8, sstl_drv with its
pads, vref_dac6, rx_fe and des8) and Vittspare from vtt into vtt_spare (its rx_term): a block of its own
in the power by block (power_spare_vdd_mw, power_spare_vtt_mw), in its supplies' sums (each part's
ammeters, the spare's among them, must add up to its supply's current); the data lanes' kinds of block
hold the eight data lanes. Its own power by kind of block is not measured.
