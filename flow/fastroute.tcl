# Global routing layers and capacity (FASTROUTE_TCL in flow/config.mk): the platform's
# fastroute.tcl with a layer adjustment of 0.3 in place of its 0.05 (30 % of each layer's
# tracks held back for the detailed router).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
