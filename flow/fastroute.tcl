# fastroute.tcl: global routing setup (FASTROUTE_TCL in flow/config.mk).  The platform's own
# adjustment is 0.05; 0.3 keeps global routing's demand within what detailed routing can place.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
