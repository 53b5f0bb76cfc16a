# Global routing layers and capacity (FASTROUTE_TCL in flow/config.mk): the platform's
# fastroute.tcl with more of each layer's tracks held back for the detailed router than its
# 0.05: 0.3 on Metal3 to Metal5, and 0.5 on Metal2, which carries every pin's access and took
# most of the detailed router's violations (on one placement, 2026-12-22: Metal2 at 0.3, 906
# violations after the router's second pass and 14.8 CPU minutes; at 0.5, 489 and 11.0, both
# routed clean).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
