# Sasra's global routing layers (read by the floorplan stage as FASTROUTE_TCL; the platform's own sets 0.25 on
# every layer). M2 and M3 held to 40 % of their tracks, so that longer connections go up to M4 and M5 (nearly
# empty with 0.25) and the detailed router meets less congestion beside the cells' pins: its CPU 36, 32 and 22
# minutes with 0.25, 0.5 and 0.6, 23 with 0.7 (flow runs of 2026-12-21).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.6
set_global_routing_layer_adjustment M3 0.6
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
