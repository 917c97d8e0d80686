# Commands: signoff's command-bench header refused for its first line

What was seen: with the commands' input checks in place, `signoff sim signoff/celsi.toml blocks
--corner tt_025C_1v80` ended in 3 s, every blocks row not measured, and the one line "blocks: corner
header .../spec/blocks/tt_025C_1v80/header.spice: its first line is not signoff's '* run at PROCESS,
VDD V, TEMP C' ('* tt_025C_1v80')". No block run had started. The header reader had been written to the
header of a deck bench (its run.sp, and a header written for a block deck), whose first line is
"* run at tt, 1.8 V, 25 C"; the unit tests wrote headers of that layout only.

Cause: signoff writes two kinds of corner header. The header.spice that it gives a command bench
($SIGNOFF_HEADER) opens with the corner's name, "* tt_025C_1v80", and names the process and the passives
only in the kit's includes (.../corners/tt.spice, .../rescap/res_typical__cap_typical.spice), before
the same .temp, .param vdd and .param vtt lines.

Fix: celsi.ngspice reads both: a first line "* run at ..." (checked against the kit includes where they
are there) or "* CORNER" (a locked corner's name, whose process and passives come from the kit
includes, which must then be there once each), then matches the settings to the locked corners; a named
header whose settings are another corner's is refused. tests/test_ngspice.py and tests/test_commands.py
now hold headers of both layouts, the named one as signoff's environment for the lane and the blocks
bench. The same blocks bench then started its block runs.
