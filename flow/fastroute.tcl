# snorad_ctrl: global-routing layers and capacity (FASTROUTE_TCL of flow/config.mk).
# A 0.3 adjustment keeps 30 % of each layer's tracks free for the detailed router, with the
# tracks of flow/tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
