# Global routing layers and capacities for the logic (FASTROUTE_TCL of flow/config.mk, read at the
# floorplan and kept in the design's database, so the placement's congestion estimate reads it too), in
# place of the platform's fastroute.tcl, which derates every layer by 0.2. On met1 and met2, where the
# cells' pins, their vias and the rails are, the global router's capacity is derated by 0.5, the stock
# flow's own default (ROUTING_LAYER_ADJUSTMENT). Design runs of the logic with its training sequencer
# replaced by a stub of a few registers (one byte, celsi_logic; 12,800 cells after the clock tree's
# repair, four threads):
# - at the platform's 0.2, the global route filled met1 and met2 to 53 and 51% and left met3 and met4 at
#   13 and 15%; the detailed router had 9,856 violations after its first iteration and 5,660 after its
#   third (4,199 of them shorts on met1), 7 to 9 minutes an iteration, and was stopped in its fourth,
#   38 minutes into the route;
# - at 0.5 on met1 and met2, the global route filled met1 to met4 to 67, 71, 33 and 36%; the detailed
#   router had 6,392 violations after its first iteration, 2,636 after its second, 79 after its fifth
#   and none at the end of its first route, 19.5 minutes (3.5 an iteration at first).
# The logic of commit fbd4a2b (about 35,000 cells synthesised), on eight threads, had begun from 28,000
# at 0.2 (a quarter of an hour an iteration). The two bytes, celsi16_logic (30,653 cells at the
# floorplan, a core of 703,300 um2), at these settings on three threads (`FLOW_CORES=3 signoff sim
# signoff/celsi.toml flow`): the global route filled met1 to met5 to 64, 71, 46, 53 and 18% (2.10 m of
# wire against one byte's 0.76 m); the detailed router had 16,985 violations after its first iteration,
# 6,502 after its second, 61 after its fifth and none after its eighth, 19.4 minutes (5.3 an iteration
# at first). Layers as the platform sets them: signals met1 to met5, clocks met3 to met5.
set_global_routing_layer_adjustment met1-met2 0.5
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
