vref_dac6 bench: settling after code changes, and kickback from the receiver front end
* ---------------------------------------------------------------------------------------------------
* What it does
*   A transient of eight 200 ns slots with the codes 0, 63, 0, 31, 32, 31, 32, 32: a full-scale step up
*   (slot 1), down (slot 2), and the mid-scale carry, where all six bits change together (slots 4
*   and 5, up and down). The six code sources are 0 / VDD with 50 ps edges, all at the same instant,
*   each behind 200 ohm as the register block's output flops would be. For each change it prints the
*   settled value (0.5 ns before the slot ends), the settling time to half an LSB (the last instant at
*   which |vref - settled| exceeds LSB/2, LSB = (code 63 - code 0)/63, less the instant of the change)
*   and the peak deviation from the settled value after the change.
*   In slot 7 the code stays at 32 and the pad (the preamp's other input) carries PRBS7 at 2 Gb/s
*   (x^7 + x^6 + 1 seeded with ones; 450 mVpp about VTT, 50 ps edges, behind 75 ohm, the line's
*   Thevenin source, onto a ubump_pad): it prints vref's peak-to-peak ripple from 40 ns after the
*   clocks start to the end of the slot and the shift of its mean from the settled code-32 value of
*   slot 6 (kickback). Before slot 7 the pad is parked at the low level, VTT - 225 mV.
* Load
*   vref drives the receiver front end rx_fe (the real next stage: its rx_preamp's inn gate), biased
*   by rx_bias; both run from their own bench supply, so that the DAC's current is read alone.
*   Before slot 7 the strobe clocks are low (slicers in reset); in slot 7 clk_e and clk_o run at
*   1 GHz (30 ps edges behind 50 ohm), so both slicers fire and kick back through the preamp too.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/dac_step.spice --header HEADER --out build/run/dac/step_tt
* ---------------------------------------------------------------------------------------------------

* ---- include ----
.include header.spice
.include cells/vref_dac6.spice

* ---- options: a tight relative tolerance, so that the settling band (LSB/2 = 2 mV) is resolved ----
.option reltol=1e-4

* ---- parameters ----
.param rsrc = 200
.param swing = 0.45

* ---- supplies (bench) ----
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vvtt vtt 0 {vtt}

* ---- code sources: b0 .. b4 follow 0 1 0 1 0 1 0 0 (slot by slot), b5 follows 0 1 0 0 1 0 1 1 ----
vsa bas 0 pwl( 0.0000n 0 200.0000n 0 200.0500n {vdd} 400.0000n {vdd} 400.0500n 0 600.0000n 0
+ 600.0500n {vdd} 800.0000n {vdd} 800.0500n 0 1000.0000n 0 1000.0500n {vdd} 1200.0000n {vdd}
+ 1200.0500n 0 1600.0000n 0)
vsb bbs 0 pwl( 0.0000n 0 200.0000n 0 200.0500n {vdd} 400.0000n {vdd} 400.0500n 0 800.0000n 0
+ 800.0500n {vdd} 1000.0000n {vdd} 1000.0500n 0 1200.0000n 0 1200.0500n {vdd} 1600.0000n {vdd})
rs0 bas b0 {rsrc}
rs1 bas b1 {rsrc}
rs2 bas b2 {rsrc}
rs3 bas b3 {rsrc}
rs4 bas b4 {rsrc}
rs5 bbs b5 {rsrc}

* ---- DUT ----
xdac b0 b1 b2 b3 b4 b5 vref vdd 0 vref_dac6

* ---- load: the next stage, the receiver front end (its rx_preamp inn gate) with its bias ----
.include cells/rx_fe.spice
.include cells/rx_preamp.spice
.include cells/rx_sa.spice
.include cells/rx_sr.spice
.include cells/rx_bias.spice
.include cells/ubump_pad.spice
vpad pads 0 pwl( 0.0000n {vtt-swing/2} 1403.0000n {vtt-swing/2} 1403.0500n {vtt+swing/2}
+ 1403.5000n {vtt+swing/2} 1403.5500n {vtt-swing/2} 1406.0000n {vtt-swing/2} 1406.0500n {vtt+swing/2}
+ 1407.0000n {vtt+swing/2} 1407.0500n {vtt-swing/2} 1409.0000n {vtt-swing/2} 1409.0500n {vtt+swing/2}
+ 1409.5000n {vtt+swing/2} 1409.5500n {vtt-swing/2} 1410.0000n {vtt-swing/2} 1410.0500n {vtt+swing/2}
+ 1410.5000n {vtt+swing/2} 1410.5500n {vtt-swing/2} 1412.0000n {vtt-swing/2} 1412.0500n {vtt+swing/2}
+ 1414.0000n {vtt+swing/2} 1414.0500n {vtt-swing/2} 1415.0000n {vtt-swing/2} 1415.0500n {vtt+swing/2}
+ 1415.5000n {vtt+swing/2} 1415.5500n {vtt-swing/2} 1417.0000n {vtt-swing/2} 1417.0500n {vtt+swing/2}
+ 1417.5000n {vtt+swing/2} 1417.5500n {vtt-swing/2} 1418.0000n {vtt-swing/2} 1418.0500n {vtt+swing/2}
+ 1419.0000n {vtt+swing/2} 1419.0500n {vtt-swing/2} 1420.0000n {vtt-swing/2} 1420.0500n {vtt+swing/2}
+ 1421.5000n {vtt+swing/2} 1421.5500n {vtt-swing/2} 1422.0000n {vtt-swing/2} 1422.0500n {vtt+swing/2}
+ 1422.5000n {vtt+swing/2} 1422.5500n {vtt-swing/2} 1423.0000n {vtt-swing/2} 1423.0500n {vtt+swing/2}
+ 1423.5000n {vtt+swing/2} 1423.5500n {vtt-swing/2} 1424.5000n {vtt-swing/2} 1424.5500n {vtt+swing/2}
+ 1427.0000n {vtt+swing/2} 1427.0500n {vtt-swing/2} 1427.5000n {vtt-swing/2} 1427.5500n {vtt+swing/2}
+ 1428.0000n {vtt+swing/2} 1428.0500n {vtt-swing/2} 1430.0000n {vtt-swing/2} 1430.0500n {vtt+swing/2}
+ 1431.5000n {vtt+swing/2} 1431.5500n {vtt-swing/2} 1433.0000n {vtt-swing/2} 1433.0500n {vtt+swing/2}
+ 1433.5000n {vtt+swing/2} 1433.5500n {vtt-swing/2} 1434.5000n {vtt-swing/2} 1434.5500n {vtt+swing/2}
+ 1435.0000n {vtt+swing/2} 1435.0500n {vtt-swing/2} 1436.0000n {vtt-swing/2} 1436.0500n {vtt+swing/2}
+ 1437.0000n {vtt+swing/2} 1437.0500n {vtt-swing/2} 1437.5000n {vtt-swing/2} 1437.5500n {vtt+swing/2}
+ 1438.5000n {vtt+swing/2} 1438.5500n {vtt-swing/2} 1439.0000n {vtt-swing/2} 1439.0500n {vtt+swing/2}
+ 1439.5000n {vtt+swing/2} 1439.5500n {vtt-swing/2} 1440.0000n {vtt-swing/2} 1440.0500n {vtt+swing/2}
+ 1441.0000n {vtt+swing/2} 1441.0500n {vtt-swing/2} 1441.5000n {vtt-swing/2} 1441.5500n {vtt+swing/2}
+ 1443.5000n {vtt+swing/2} 1443.5500n {vtt-swing/2} 1444.0000n {vtt-swing/2} 1444.0500n {vtt+swing/2}
+ 1445.0000n {vtt+swing/2} 1445.0500n {vtt-swing/2} 1446.5000n {vtt-swing/2} 1446.5500n {vtt+swing/2}
+ 1447.5000n {vtt+swing/2} 1447.5500n {vtt-swing/2} 1448.0000n {vtt-swing/2} 1448.0500n {vtt+swing/2}
+ 1448.5000n {vtt+swing/2} 1448.5500n {vtt-swing/2} 1449.5000n {vtt-swing/2} 1449.5500n {vtt+swing/2}
+ 1450.0000n {vtt+swing/2} 1450.0500n {vtt-swing/2} 1450.5000n {vtt-swing/2} 1450.5500n {vtt+swing/2}
+ 1452.0000n {vtt+swing/2} 1452.0500n {vtt-swing/2} 1452.5000n {vtt-swing/2} 1452.5500n {vtt+swing/2}
+ 1454.0000n {vtt+swing/2} 1454.0500n {vtt-swing/2} 1455.0000n {vtt-swing/2} 1455.0500n {vtt+swing/2}
+ 1456.0000n {vtt+swing/2} 1456.0500n {vtt-swing/2} 1457.0000n {vtt-swing/2} 1457.0500n {vtt+swing/2}
+ 1457.5000n {vtt+swing/2} 1457.5500n {vtt-swing/2} 1458.0000n {vtt-swing/2} 1458.0500n {vtt+swing/2}
+ 1458.5000n {vtt+swing/2} 1458.5500n {vtt-swing/2} 1459.0000n {vtt-swing/2} 1459.0500n {vtt+swing/2}
+ 1459.5000n {vtt+swing/2} 1459.5500n {vtt-swing/2} 1460.0000n {vtt-swing/2} 1460.0500n {vtt+swing/2}
+ 1463.5000n {vtt+swing/2} 1463.5500n {vtt-swing/2} 1466.5000n {vtt-swing/2} 1466.5500n {vtt+swing/2}
+ 1467.0000n {vtt+swing/2} 1467.0500n {vtt-swing/2} 1469.5000n {vtt-swing/2} 1469.5500n {vtt+swing/2}
+ 1470.5000n {vtt+swing/2} 1470.5500n {vtt-swing/2} 1472.5000n {vtt-swing/2} 1472.5500n {vtt+swing/2}
+ 1473.0000n {vtt+swing/2} 1473.0500n {vtt-swing/2} 1473.5000n {vtt-swing/2} 1473.5500n {vtt+swing/2}
+ 1474.0000n {vtt+swing/2} 1474.0500n {vtt-swing/2} 1475.5000n {vtt-swing/2} 1475.5500n {vtt+swing/2}
+ 1477.5000n {vtt+swing/2} 1477.5500n {vtt-swing/2} 1478.5000n {vtt-swing/2} 1478.5500n {vtt+swing/2}
+ 1479.0000n {vtt+swing/2} 1479.0500n {vtt-swing/2} 1480.5000n {vtt-swing/2} 1480.5500n {vtt+swing/2}
+ 1481.0000n {vtt+swing/2} 1481.0500n {vtt-swing/2} 1481.5000n {vtt-swing/2} 1481.5500n {vtt+swing/2}
+ 1482.5000n {vtt+swing/2} 1482.5500n {vtt-swing/2} 1483.5000n {vtt-swing/2} 1483.5500n {vtt+swing/2}
+ 1485.0000n {vtt+swing/2} 1485.0500n {vtt-swing/2} 1485.5000n {vtt-swing/2} 1485.5500n {vtt+swing/2}
+ 1486.0000n {vtt+swing/2} 1486.0500n {vtt-swing/2} 1486.5000n {vtt-swing/2} 1486.5500n {vtt+swing/2}
+ 1487.0000n {vtt+swing/2} 1487.0500n {vtt-swing/2} 1488.0000n {vtt-swing/2} 1488.0500n {vtt+swing/2}
+ 1490.5000n {vtt+swing/2} 1490.5500n {vtt-swing/2} 1491.0000n {vtt-swing/2} 1491.0500n {vtt+swing/2}
+ 1491.5000n {vtt+swing/2} 1491.5500n {vtt-swing/2} 1493.5000n {vtt-swing/2} 1493.5500n {vtt+swing/2}
+ 1495.0000n {vtt+swing/2} 1495.0500n {vtt-swing/2} 1496.5000n {vtt-swing/2} 1496.5500n {vtt+swing/2}
+ 1497.0000n {vtt+swing/2} 1497.0500n {vtt-swing/2} 1498.0000n {vtt-swing/2} 1498.0500n {vtt+swing/2}
+ 1498.5000n {vtt+swing/2} 1498.5500n {vtt-swing/2} 1499.5000n {vtt-swing/2} 1499.5500n {vtt+swing/2}
+ 1500.5000n {vtt+swing/2} 1500.5500n {vtt-swing/2} 1501.0000n {vtt-swing/2} 1501.0500n {vtt+swing/2}
+ 1502.0000n {vtt+swing/2} 1502.0500n {vtt-swing/2} 1502.5000n {vtt-swing/2} 1502.5500n {vtt+swing/2}
+ 1503.0000n {vtt+swing/2} 1503.0500n {vtt-swing/2} 1503.5000n {vtt-swing/2} 1503.5500n {vtt+swing/2}
+ 1504.5000n {vtt+swing/2} 1504.5500n {vtt-swing/2} 1505.0000n {vtt-swing/2} 1505.0500n {vtt+swing/2}
+ 1507.0000n {vtt+swing/2} 1507.0500n {vtt-swing/2} 1507.5000n {vtt-swing/2} 1507.5500n {vtt+swing/2}
+ 1508.5000n {vtt+swing/2} 1508.5500n {vtt-swing/2} 1510.0000n {vtt-swing/2} 1510.0500n {vtt+swing/2}
+ 1511.0000n {vtt+swing/2} 1511.0500n {vtt-swing/2} 1511.5000n {vtt-swing/2} 1511.5500n {vtt+swing/2}
+ 1512.0000n {vtt+swing/2} 1512.0500n {vtt-swing/2} 1513.0000n {vtt-swing/2} 1513.0500n {vtt+swing/2}
+ 1513.5000n {vtt+swing/2} 1513.5500n {vtt-swing/2} 1514.0000n {vtt-swing/2} 1514.0500n {vtt+swing/2}
+ 1515.5000n {vtt+swing/2} 1515.5500n {vtt-swing/2} 1516.0000n {vtt-swing/2} 1516.0500n {vtt+swing/2}
+ 1517.5000n {vtt+swing/2} 1517.5500n {vtt-swing/2} 1518.5000n {vtt-swing/2} 1518.5500n {vtt+swing/2}
+ 1519.5000n {vtt+swing/2} 1519.5500n {vtt-swing/2} 1520.5000n {vtt-swing/2} 1520.5500n {vtt+swing/2}
+ 1521.0000n {vtt+swing/2} 1521.0500n {vtt-swing/2} 1521.5000n {vtt-swing/2} 1521.5500n {vtt+swing/2}
+ 1522.0000n {vtt+swing/2} 1522.0500n {vtt-swing/2} 1522.5000n {vtt-swing/2} 1522.5500n {vtt+swing/2}
+ 1523.0000n {vtt+swing/2} 1523.0500n {vtt-swing/2} 1523.5000n {vtt-swing/2} 1523.5500n {vtt+swing/2}
+ 1527.0000n {vtt+swing/2} 1527.0500n {vtt-swing/2} 1530.0000n {vtt-swing/2} 1530.0500n {vtt+swing/2}
+ 1530.5000n {vtt+swing/2} 1530.5500n {vtt-swing/2} 1533.0000n {vtt-swing/2} 1533.0500n {vtt+swing/2}
+ 1534.0000n {vtt+swing/2} 1534.0500n {vtt-swing/2} 1536.0000n {vtt-swing/2} 1536.0500n {vtt+swing/2}
+ 1536.5000n {vtt+swing/2} 1536.5500n {vtt-swing/2} 1537.0000n {vtt-swing/2} 1537.0500n {vtt+swing/2}
+ 1537.5000n {vtt+swing/2} 1537.5500n {vtt-swing/2} 1539.0000n {vtt-swing/2} 1539.0500n {vtt+swing/2}
+ 1541.0000n {vtt+swing/2} 1541.0500n {vtt-swing/2} 1542.0000n {vtt-swing/2} 1542.0500n {vtt+swing/2}
+ 1542.5000n {vtt+swing/2} 1542.5500n {vtt-swing/2} 1544.0000n {vtt-swing/2} 1544.0500n {vtt+swing/2}
+ 1544.5000n {vtt+swing/2} 1544.5500n {vtt-swing/2} 1545.0000n {vtt-swing/2} 1545.0500n {vtt+swing/2}
+ 1546.0000n {vtt+swing/2} 1546.0500n {vtt-swing/2} 1547.0000n {vtt-swing/2} 1547.0500n {vtt+swing/2}
+ 1548.5000n {vtt+swing/2} 1548.5500n {vtt-swing/2} 1549.0000n {vtt-swing/2} 1549.0500n {vtt+swing/2}
+ 1549.5000n {vtt+swing/2} 1549.5500n {vtt-swing/2} 1550.0000n {vtt-swing/2} 1550.0500n {vtt+swing/2}
+ 1550.5000n {vtt+swing/2} 1550.5500n {vtt-swing/2} 1551.5000n {vtt-swing/2} 1551.5500n {vtt+swing/2}
+ 1554.0000n {vtt+swing/2} 1554.0500n {vtt-swing/2} 1554.5000n {vtt-swing/2} 1554.5500n {vtt+swing/2}
+ 1555.0000n {vtt+swing/2} 1555.0500n {vtt-swing/2} 1557.0000n {vtt-swing/2} 1557.0500n {vtt+swing/2}
+ 1558.5000n {vtt+swing/2} 1558.5500n {vtt-swing/2} 1560.0000n {vtt-swing/2} 1560.0500n {vtt+swing/2}
+ 1560.5000n {vtt+swing/2} 1560.5500n {vtt-swing/2} 1561.5000n {vtt-swing/2} 1561.5500n {vtt+swing/2}
+ 1562.0000n {vtt+swing/2} 1562.0500n {vtt-swing/2} 1563.0000n {vtt-swing/2} 1563.0500n {vtt+swing/2}
+ 1564.0000n {vtt+swing/2} 1564.0500n {vtt-swing/2} 1564.5000n {vtt-swing/2} 1564.5500n {vtt+swing/2}
+ 1565.5000n {vtt+swing/2} 1565.5500n {vtt-swing/2} 1566.0000n {vtt-swing/2} 1566.0500n {vtt+swing/2}
+ 1566.5000n {vtt+swing/2} 1566.5500n {vtt-swing/2} 1567.0000n {vtt-swing/2} 1567.0500n {vtt+swing/2}
+ 1568.0000n {vtt+swing/2} 1568.0500n {vtt-swing/2} 1568.5000n {vtt-swing/2} 1568.5500n {vtt+swing/2}
+ 1570.5000n {vtt+swing/2} 1570.5500n {vtt-swing/2} 1571.0000n {vtt-swing/2} 1571.0500n {vtt+swing/2}
+ 1572.0000n {vtt+swing/2} 1572.0500n {vtt-swing/2} 1573.5000n {vtt-swing/2} 1573.5500n {vtt+swing/2}
+ 1574.5000n {vtt+swing/2} 1574.5500n {vtt-swing/2} 1575.0000n {vtt-swing/2} 1575.0500n {vtt+swing/2}
+ 1575.5000n {vtt+swing/2} 1575.5500n {vtt-swing/2} 1576.5000n {vtt-swing/2} 1576.5500n {vtt+swing/2}
+ 1577.0000n {vtt+swing/2} 1577.0500n {vtt-swing/2} 1577.5000n {vtt-swing/2} 1577.5500n {vtt+swing/2}
+ 1579.0000n {vtt+swing/2} 1579.0500n {vtt-swing/2} 1579.5000n {vtt-swing/2} 1579.5500n {vtt+swing/2}
+ 1581.0000n {vtt+swing/2} 1581.0500n {vtt-swing/2} 1582.0000n {vtt-swing/2} 1582.0500n {vtt+swing/2}
+ 1583.0000n {vtt+swing/2} 1583.0500n {vtt-swing/2} 1584.0000n {vtt-swing/2} 1584.0500n {vtt+swing/2}
+ 1584.5000n {vtt+swing/2} 1584.5500n {vtt-swing/2} 1585.0000n {vtt-swing/2} 1585.0500n {vtt+swing/2}
+ 1585.5000n {vtt+swing/2} 1585.5500n {vtt-swing/2} 1586.0000n {vtt-swing/2} 1586.0500n {vtt+swing/2}
+ 1586.5000n {vtt+swing/2} 1586.5500n {vtt-swing/2} 1587.0000n {vtt-swing/2} 1587.0500n {vtt+swing/2}
+ 1590.5000n {vtt+swing/2} 1590.5500n {vtt-swing/2} 1593.5000n {vtt-swing/2} 1593.5500n {vtt+swing/2}
+ 1594.0000n {vtt+swing/2} 1594.0500n {vtt-swing/2})
* 75 ohm: the line's Thevenin source (sstl_drv's 300 ohm in parallel with rx_term's 100 ohm), onto
* the pad's real capacitance (ubump_pad)
rpad pads pad 75
xpadc pad vddl 0 ubump_pad
* strobe clocks: idle low (slicers in reset) until slot 7, then 1 GHz, clk_o half a period after clk_e,
* each rising in the middle of a bit
vclke clkes 0 pulse(0 {vdd} 1400.25n 30p 30p 470p 1n)
vclko clkos 0 pulse(0 {vdd} 1400.75n 30p 30p 470p 1n)
rclke clkes clk_e 50
rclko clkos clk_o 50
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfe.pa_p) and v(xfe.pa_n) name them
xfe pad vref clk_e clk_o nbias q_e q_o xfe.pa_p xfe.pa_n vddl 0 rx_fe
xbias nbias vddl 0 rx_bias

.control
set num_threads=1
tran 0.05n 1600n 0 0.1n
meas tran v_code0 find v(vref) at=199.5n
meas tran v_code63 find v(vref) at=399.5n
let lsb = (v_code63 - v_code0) / 63
let tol = lsb / 2
let lsb_mv = lsb * 1000
echo "dac_step code0_v $&v_code0 code63_v $&v_code63 lsb_mv $&lsb_mv"
meas tran i_sup avg i(vsup) from=1200n to=1400n
let i_ua = -i_sup * 1e6
echo "dac_step supply_current_ua $&i_ua"
* one change a slot: slots 1 .. 6 (slot 6 is the last change, slot 7 holds code 32 with kickback)
let slot = 1
while slot < 7
  let t0 = slot * 200n
  let t1 = t0 + 199.5n
  meas tran vfin find v(vref) at=$&t1
  let out = (abs(v(vref) - vfin) gt tol) * (time ge t0) * (time le t1)
  let tlast = vecmax(out * time)
  let settle_ns = (tlast - t0) * 1e9
  if tlast < t0
    let settle_ns = 0
  end
  let dev = abs(v(vref) - vfin) * (time ge t0) * (time le t1)
  let peak_mv = vecmax(dev) * 1000
  echo "dac_step slot $&slot settled_v $&vfin settle_ns $&settle_ns peak_dev_mv $&peak_mv"
  let slot = slot + 1
end
meas tran v32 find v(vref) at=1399.5n
meas tran kick_pp pp v(vref) from=1440n to=1600n
meas tran kick_avg avg v(vref) from=1440n to=1600n
let kick_pp_mv = kick_pp * 1000
let kick_shift_mv = (kick_avg - v32) * 1000
echo "dac_step kickback pp_mv $&kick_pp_mv mean_shift_mv $&kick_shift_mv"
meas tran pre_pp pp v(xfe.pa_p) from=1440n to=1600n
echo "dac_step preamp_outp_pp_v $&pre_pp"
.endc
.end
