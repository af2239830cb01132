# Sasra's global routing layers (read by the floorplan stage as FASTROUTE_TCL; the platform's own sets 0.25 on
# every layer). M2 and M3 held to half their tracks, so that longer connections go up to M4 and M5 (nearly
# empty in the flow of 2026-12-21) and the detailed router meets less congestion beside the cells' pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.5
set_global_routing_layer_adjustment M3 0.5
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
