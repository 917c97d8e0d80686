* tx_bit: one data bit's transmitter: ser8, sstl_drv and the near-end ubump_pad.
* A level above the leaf blocks, included by the lane decks; it adds no device of its own.
* Ports: d0..d7 (the 250 MHz word, d0 sent first), clk250 and the four 500 MHz phases from the bench,
* pad (the microbump, to the channel), vdd_ser (ser8's VDD), vdd_drv (sstl_drv's and the pad's VDD), vss.
* The two VDD pins are one supply in silicon; the lane deck takes each through its own ammeter, for the
* lane's power by block.
.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 ph90 ph180 ph270 pad vdd_ser vdd_drv vss
Xser d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 ph90 ph180 ph270 ser vdd_ser vss ser8
Xdrv ser pad vdd_drv vss sstl_drv
Xpad pad vdd_drv vss ubump_pad
.ends tx_bit
