# Link model: the preamp's tail read 90 uA high at the operating point

**Seen.** pa_ac (rx_fe with its slicers in reset, pad and vref at vtt) read the front end's supply
current as 329 uA at tt_025C_1v80, where a bare rx_preamp on the same bias draws 239 uA.

**Cause.** At the DC operating point both rx_sr latches (s and r high: hold) sit in their balanced,
metastable state, with about 22 uA in each of their four cross-coupled pfets. That current is an
artefact of the operating point, not a current of the running lane.

**Fix.** The deck prints the tail device's own drain current (its model instance's id) as the tail
current, 239 uA at tt, and the supply current only as pa_fe_op_supply_a, with the reason beside it.
