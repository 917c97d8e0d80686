# stb_trim: series setting switches loaded the long chain at the slow corner's codes

**Seen.** A cut of the long chain with its larger-range bank (L2) switched by the code switch and an s1
switch in series (the code switch next to the MIM), scratch form of benches/trim.spice, ss_125C_1v71,
schematic: at setting 1 (s1 low, the slow corner's) codes 29 and 31 lost the clock, and the setting's
range was 638 ps (steps above 20 ps on average). With the s1 switch next to the MIM in place, setting 2
at ff_n40C_1v89 gave 567 ps at code 0 against 465 ps.

**Cause.** With the code switch on and the s1 switch off, the MIM sees the node between the two
switches, whose two drain junctions of twice the one-switch width load the chain node at every code
whose bit is set: a code-dependent load on a setting that should not see the bank. With the s1 switch on
top, the mid node loads every code of the bank's own setting.

**Fix.** The bank's switches are single nfets of the one-switch width, driven by gated code bits
u<bit> = t<bit> and s1 (a NAND2 and an inverter a bit, minimum size, inside the cell): at settings 0 and
1 the bank adds one small junction a MIM at every code, and at settings 2 and 3 it switches like the
base loads.
