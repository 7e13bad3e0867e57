# fastroute.tcl: global routing layers of jindamp_cal.
# 30% of each layer's capacity left to detailed routing (the platform's script leaves 5%)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
