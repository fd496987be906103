# ==============================================================================================
# fastroute.tcl: global routing setup of the sinc2 flow
# ==============================================================================================
# 0.3, not the platform's 0.05: global routing's demand within what detailed routing can place
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
